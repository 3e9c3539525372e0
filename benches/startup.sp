* bias start-up from a supply ramp
* ==============================================================================
* startup.sp -- bias start-up from a supply ramp, and a kick to the loop
* ==============================================================================

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and block
* ------------------------------------------------------------------------------
* The ramp starts at 0 V. The operating point takes the dc value instead, so
* the on state is solved with the supply already up.
vdd  vdd  0    dc {vdd} pwl(0 0 1u {vdd})
xdut vgn  vcas vcm nb vdd 0 bias

* loads
rgp  vgn  gp   5k
rgn  vgn  gn   5k
cgp  gp   0    1p
cgn  gn   0    1p
cvc  vcas 0    2p
xnb  vdd  nb   0  0  sg13_lv_nmos w=2u l=1u ng=1
rcm  vcm  0    20k

* loop kick
* 30 uA pushed into and then pulled out of lg, the constant-gm loop's diode
* node, for 20 ns each once the ramp is over. A stable loop returns to its on
* state. lg is inside the bias instance, so the source names ngspice's
* flattened node xdut.lg.
ikick 0 xdut.lg pwl(0 0 7u 0 7.002u 30u 7.02u 30u 7.022u 0 8u 0 8.002u -30u 8.02u -30u 8.022u 0)

.nodeset v(xdut.pg)=0.6 v(nb)=0.5

.control
save v(nb) v(vcas) @n.xdut.xn2.nsg13_lv_nmos[ids] @n.xdut.xm2.nsg13_lv_nmos[ids] @n.xdut.xsi.nsg13_lv_nmos[ids] @n.xdut.xsp.nsg13_lv_pmos[ids]

* on state of both references
op
let ion = 1e6*@n.xdut.xn2.nsg13_lv_nmos[ids]
let iloop_on = 1e6*@n.xdut.xm2.nsg13_lv_nmos[ids]
let nbon = v(nb)
echo "ibias_on_ua = $&ion"
echo "iloop_on_ua = $&iloop_on"
echo "nb_on_v = $&nbon"
set ion_value = $&ion
set iloop_value = $&iloop_on

* supply ramp from zero
tran 2n 9u uic
meas tran iref_ramp find @n.xdut.xn2.nsg13_lv_nmos[ids] at=6.9u
meas tran iloop_ramp find @n.xdut.xm2.nsg13_lv_nmos[ids] at=6.9u
meas tran nb_end find v(nb) at=6.9u
meas tran inject_end find @n.xdut.xsi.nsg13_lv_nmos[ids] at=6.9u
meas tran pullup_end find @n.xdut.xsp.nsg13_lv_pmos[ids] at=6.9u
let ref_ratio = 1e6*iref_ramp/$ion_value
let loop_ratio = 1e6*iloop_ramp/$iloop_value
* the ratio of the two that is farther from one
let ratio = loop_ratio
if abs(ref_ratio - 1) > abs(loop_ratio - 1)
  let ratio = ref_ratio
end
let leak = 1e6*(abs(inject_end)+abs(pullup_end))
echo "reference_ratio = $&ref_ratio"
echo "loop_ratio = $&loop_ratio"
echo "nb_ramp_v = $&nb_end"
echo "ibias_ratio = $&ratio"
echo "startup_leak_ua = $&leak"

* kick recovery, 180 ns after each release
meas tran kick_peak max @n.xdut.xm2.nsg13_lv_nmos[ids] from=7u to=7.1u
meas tran kick_high_a max @n.xdut.xm2.nsg13_lv_nmos[ids] from=7.2u to=7.9u
meas tran kick_low_a min @n.xdut.xm2.nsg13_lv_nmos[ids] from=7.2u to=7.9u
meas tran kick_high_b max @n.xdut.xm2.nsg13_lv_nmos[ids] from=8.2u to=9u
meas tran kick_low_b min @n.xdut.xm2.nsg13_lv_nmos[ids] from=8.2u to=9u
let kick_swing = 1e6*kick_peak/$iloop_value - 1
let kick_high = max(kick_high_a, kick_high_b)
let kick_low = min(kick_low_a, kick_low_b)
let kick_error = max(abs(1e6*kick_high/$iloop_value - 1), abs(1e6*kick_low/$iloop_value - 1))
echo "kick_swing = $&kick_swing"
echo "kick_error = $&kick_error"
.endc

.end
