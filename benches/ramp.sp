* ramp -- whole core from a supply of zero against its operating point
* ==============================================================================
* ramp.sp -- pga_core started by a supply ramp, enables held at a code
* ==============================================================================
* vdd ramps from 0 V in 1 us while vddd and the enables stay up, as when the
* decoder's supply is on first. The operating point takes the dc value, so
* the on state is solved with the supply already up. Every figure compares
* the state 5 us after the ramp with that on state.

.options method=gear reltol=1e-4
.include $ROOT/cells/pga_core.spice
.include $ROOT/benches/enables.inc
.param code  = 17
.param state = 0

* supplies
vsupply vdd  0 dc {vdd} pwl(0 0 1u {vdd})
vlogic  vddd 0 {vddd}

* device under test, PA and a quiet 100 ohm source
xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vdd 0 pga_core
cpa   outp outn 200f
rpa   outp outn 100
rsrcp inp 0 50
rsrcn inn 0 50

.control
set wr_singlescale
set wr_vecnames

* on state
op
wrdata enables_code17.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
let idd_on   = -i(vsupply)
let loop_on  = @n.xdut.xbias.xm2.nsg13_lv_nmos[ids]
let ref_on   = @n.xdut.xbias.xn2.nsg13_lv_nmos[ids]
let vcas_on  = v(xdut.vcas)
let vgn_on   = v(xdut.vgn)
let vocm_on  = (v(outp) + v(outn)) / 2
let vpg_on   = v(xdut.vpg)
let idd_on_ma = 1e3 * idd_on
echo "idd_on_ma = $&idd_on_ma"
set idd_value  = $&idd_on
set loop_value = $&loop_on
set ref_value  = $&ref_on
set vcas_value = $&vcas_on
set vgn_value  = $&vgn_on
set vocm_value = $&vocm_on
set vpg_value  = $&vpg_on

* supply ramp from zero
save vdd outp outn xdut.vcas xdut.vgn xdut.vpg i(vsupply) @n.xdut.xbias.xm2.nsg13_lv_nmos[ids] @n.xdut.xbias.xn2.nsg13_lv_nmos[ids]
tran 2n 6u uic
let vocm = (v(outp) + v(outn)) / 2
let idd = -i(vsupply)
meas tran idd_end find idd at=5.9u
meas tran loop_end find @n.xdut.xbias.xm2.nsg13_lv_nmos[ids] at=5.9u
meas tran ref_end find @n.xdut.xbias.xn2.nsg13_lv_nmos[ids] at=5.9u
meas tran vcas_end find v(xdut.vcas) at=5.9u
meas tran vgn_end find v(xdut.vgn) at=5.9u
meas tran vocm_end find vocm at=5.9u
meas tran vpg_end find v(xdut.vpg) at=5.9u
let idd_ratio  = idd_end / $idd_value
let loop_ratio = loop_end / $loop_value
let ref_ratio  = ref_end / $ref_value
let vcas_error = 1000 * (vcas_end - $vcas_value)
let vgn_error  = 1000 * (vgn_end - $vgn_value)
let vocm_error = 1000 * (vocm_end - $vocm_value)
let vpg_error  = 1000 * (vpg_end - $vpg_value)
echo "idd_ratio = $&idd_ratio"
echo "loop_ratio = $&loop_ratio"
echo "reference_ratio = $&ref_ratio"
echo "vcas_error_mv = $&vcas_error"
echo "vgn_error_mv = $&vgn_error"
echo "vocm_error_mv = $&vocm_error"
echo "vpg_error_mv = $&vpg_error"

* settling of the supply current within 1 % of its final value
let band = abs(idd / idd_end - 1)
meas tran settled_s when band=0.01 fall=last
let settled_us = 1e6 * settled_s
echo "settled_us = $&settled_us"
wrdata ramp_tran.txt idd vocm v(xdut.vcas) v(xdut.vgn)
.endc

.end
