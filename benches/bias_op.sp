* bias operating point and vcas buffer
* ==============================================================================
* bias_op.sp -- bias outputs, currents and vcas impedance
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
cvc  vcas 0    3p                                  $ the array's cascode gates and driver drains
vnbd nbd  0    0.6
xnb  nbd  nb   0  0  sg13_lv_nmos w=2u l=1u ng=1
vcml vcm  cml  0
rcm  cml  0    20k

* cascode gate charge of a full-range code change
* The rising gates draw about 1.5 pC from vcas in 100 ps, while the falling
* gates dump theirs to vss, so none of it comes back. The same source is the
* 1 A probe of the impedance.
.param qdraw = 15m
iq   vcas 0    dc 0 ac 1 pwl(0 0 1n 0 1.02n {qdraw} 1.1n {qdraw} 1.12n 0)

.nodeset v(xdut.pg)=0.6 v(nb)=0.5 v(vgn)=0.62 v(xdut.vref)=0.93 v(vcas)=0.95 v(xdut.x)=0.6 v(xdut.vg1)=0.37 v(xdut.st)=0

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let idd      = -1e6*i(vdd)
let iref     = 1e6*@n.xdut.xm2.nsg13_lv_nmos[ids]
let ifinger  = 1e6*@n.xdut.xm1.nsg13_lv_nmos[ids]/9
let gm_unit  = 1e3*@n.xdut.xm1.nsg13_lv_nmos[gm]/9
let r_ref    = v(xdut.rs)/@n.xdut.xm2.nsg13_lv_nmos[ids]
let gm_r     = gm_unit*r_ref/1e3
let vds_m1   = @n.xdut.xm1.nsg13_lv_nmos[vds]
let vds_m2   = @n.xdut.xm2.nsg13_lv_nmos[vds]
let vds_skew = 1000*(vds_m2 - vds_m1)
let inb      = -1e6*i(vnbd)
let margin   = 1000*(@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss])
let offset   = 1000*(v(vcas) - v(xdut.vref))
let vgn_op   = v(vgn)
let vcas_op  = v(vcas)
let nb_op    = v(nb)
let vcm_20k  = v(vcm)
let icm_20k  = i(vcml)
echo "idd_ua = $&idd"
echo "iref_ua = $&iref"
echo "replica_finger_ua = $&ifinger"
echo "gm_unit_ms = $&gm_unit"
echo "r_ref_ohm = $&r_ref"
echo "gm_r = $&gm_r"
echo "vds_m1_v = $&vds_m1"
echo "loop_vds_skew_mv = $&vds_skew"
echo "nb_sink_ua = $&inb"
echo "vgn_v = $&vgn_op"
echo "vcas_v = $&vcas_op"
echo "nb_v = $&nb_op"
echo "vds_margin_mv = $&margin"
echo "vcas_offset_mv = $&offset"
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
* Charge draw
* ------------------------------------------------------------------------------
* The error is taken 1.5 ns after the edge, against the value before it.
save all @n.xdut.xfm2.nsg13_lv_pmos[ids]
tran 2p 8n
meas tran ipass_peak max @n.xdut.xfm2.nsg13_lv_pmos[ids] from=1n to=2.5n
meas tran vcas_before_v find v(vcas) at=0.95n
meas tran vcas_late_v find v(vcas) at=2.5n
meas tran vcas_end_v find v(vcas) at=8n
meas tran vcas_low_v min v(vcas) from=1n to=2.5n
meas tran vcas_tail_max_v max v(vcas) from=2.5n to=8n
meas tran vcas_tail_min_v min v(vcas) from=2.5n to=8n
let dip = 1000*(vcas_before_v - vcas_low_v)
let late = 1000*abs(vcas_late_v - vcas_before_v)
let drift = 1000*abs(vcas_end_v - vcas_before_v)
let tail = 1000*max(abs(vcas_tail_max_v - vcas_before_v), abs(vcas_tail_min_v - vcas_before_v))
let ipass = 1000*ipass_peak
echo "vcas_dip_mv = $&dip"
echo "vcas_error_mv = $&late"
echo "vcas_error_8n_mv = $&drift"
echo "vcas_error_after_mv = $&tail"
echo "pass_peak_ma = $&ipass"
.endc

.end
