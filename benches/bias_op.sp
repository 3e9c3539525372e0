* bias operating point and vcas buffer
* ==============================================================================
* bias_op.sp -- bias outputs, currents, the loop's gm times R and vcas impedance
* ==============================================================================

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, block and loads
* ------------------------------------------------------------------------------
vdd  vdd  0    {vdd}
xdut vgn  vcas vcm nb vdd 0 bias

rgp  vgn  gp   5k
rgn  vgn  gn   5k
cgp  gp   0    1p
cgn  gn   0    1p
cvc  vcas 0    2p
vnbd nbd  0    0.6
xnb  nbd  nb   0  0  sg13_lv_nmos w=2u l=1u ng=1
vcml vcm  cml  0
rcm  cml  0    20k

* cascode gate charge of a code change, drawn and returned in two 100 ps
* pulses of 1 pC each, and the 1 A probe of the impedance
iq   vcas 0    dc 0 ac 1 pwl(0 0 1n 0 1.02n 10m 1.1n 10m 1.12n 0 1.14n -10m 1.22n -10m 1.24n 0)

.nodeset v(xdut.pg)=0.6 v(nb)=0.5

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let idd      = -1e6*i(vdd)
let iref     = 1e6*@n.xdut.xn2.nsg13_lv_nmos[ids]
let iloop    = 1e6*@n.xdut.xm2.nsg13_lv_nmos[ids]
let ifinger  = 1e6*@n.xdut.xcas.xri.nsg13_lv_nmos[ids]/4
let gm_unit  = 1e3*@n.xdut.xm1.nsg13_lv_nmos[gm]/9
let r_loop   = v(xdut.rs)/@n.xdut.xm2.nsg13_lv_nmos[ids]
let gm_r     = gm_unit*r_loop/1e3
let vds_skew = 1000*(@n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vds])
let inb      = -1e6*i(vnbd)
let margin   = 1000*(@n.xdut.xcas.xri.nsg13_lv_nmos[vds] - @n.xdut.xcas.xri.nsg13_lv_nmos[vdss])
let cascode  = 1000*(@n.xdut.xcas.xrc1.nsg13_lv_nmos[vds] - @n.xdut.xcas.xrc1.nsg13_lv_nmos[vdss])
let pass     = 1000*(abs(@n.xdut.xcas.xbps.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcas.xbps.nsg13_lv_pmos[vdss]))
let offset   = 1000*(v(xdut.xcas.rsrc) - v(xdut.vref))
let vgn_op   = v(vgn)
let vcas_op  = v(vcas)
let nb_op    = v(nb)
let vcm_20k  = v(vcm)
let icm_20k  = i(vcml)
echo "idd_ua = $&idd"
echo "iref_ua = $&iref"
echo "loop_ua = $&iloop"
echo "replica_finger_ua = $&ifinger"
echo "gm_unit_ms = $&gm_unit"
echo "r_loop_ohm = $&r_loop"
echo "gm_r = $&gm_r"
echo "loop_vds_skew_mv = $&vds_skew"
echo "nb_sink_ua = $&inb"
echo "vgn_v = $&vgn_op"
echo "vcas_v = $&vcas_op"
echo "nb_v = $&nb_op"
echo "vds_margin_mv = $&margin"
echo "cascode_margin_mv = $&cascode"
echo "pass_margin_mv = $&pass"
echo "servo_offset_mv = $&offset"
let source_op    = v(xdut.xcas.rsrc)
let cascode_vdss = @n.xdut.xcas.xrc1.nsg13_lv_nmos[vdss]
set source_value = $&source_op
set cascode_vdss_value = $&cascode_vdss
set vcm_20k_value = $&vcm_20k
set icm_20k_value = $&icm_20k

* vcm Thevenin source from a second load
alter rcm 10k
op
let rth  = ($vcm_20k_value - v(vcm))/(i(vcml) - $icm_20k_value)
let vth  = $vcm_20k_value + $icm_20k_value*rth
let rcm_ratio = vth/v(vdd)
let rth_k = rth/1000
echo "vcm_v = $&vth"
echo "vcm_ratio = $&rcm_ratio"
echo "vcm_rth_kohm = $&rth_k"
echo "vcm_loaded_v = $vcm_20k_value"

* The replica's cascode drain sits at vgn. The array's sits at the output
* common mode, taken as vcm, and falls 0.18 V at the P1dB swing.
let swing_margin = 1000*(vth - 0.18 - $source_value - $cascode_vdss_value)
echo "cascode_swing_margin_mv = $&swing_margin"
alter rcm 20k

* ------------------------------------------------------------------------------
* vcas impedance with its decoupling
* ------------------------------------------------------------------------------
ac dec 20 1e6 1e10
meas ac zvcas_10m_ohm find vm(vcas) at=10e6
meas ac zvcas_100m_ohm find vm(vcas) at=100e6
meas ac zvcas_1g_ohm find vm(vcas) at=1e9
meas ac zvcas_peak_ohm max vm(vcas)

* ------------------------------------------------------------------------------
* Charge pulse pair
* ------------------------------------------------------------------------------
* The error is taken 1.5 ns after the first edge, against the value before it.
tran 2p 4n
meas tran vcas_before_v find v(vcas) at=0.95n
meas tran vcas_late_v find v(vcas) at=2.5n
meas tran vcas_low_v min v(vcas) from=1n to=1.5n
let dip = 1000*(vcas_before_v - vcas_low_v)
let late = 1000*abs(vcas_late_v - vcas_before_v)
echo "vcas_dip_mv = $&dip"
echo "vcas_error_mv = $&late"
.endc

.end
