* bias start-up from a supply ramp
* ==============================================================================
* startup.sp -- bias start-up from a supply ramp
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

.nodeset v(xdut.pg)=0.6 v(nb)=0.5

.control
save v(nb) v(vcas) @n.xdut.xn2.nsg13_lv_nmos[ids] @n.xdut.xsi.nsg13_lv_nmos[ids] @n.xdut.xsp.nsg13_lv_pmos[ids]

* on state
op
let ion = 1e6*@n.xdut.xn2.nsg13_lv_nmos[ids]
let nbon = v(nb)
echo "ibias_on_ua = $&ion"
echo "nb_on_v = $&nbon"
set ion_value = $&ion

* supply ramp from zero
tran 2n 6u uic
let last = length(v(nb)) - 1
let iref_end = @n.xdut.xn2.nsg13_lv_nmos[ids][last]
let inject_end = @n.xdut.xsi.nsg13_lv_nmos[ids][last]
let pullup_end = @n.xdut.xsp.nsg13_lv_pmos[ids][last]
let nb_end = v(nb)[last]
let iramp = 1e6*iref_end
let ratio = iramp/$ion_value
let leak = 1e6*(abs(inject_end)+abs(pullup_end))
echo "ibias_ramp_ua = $&iramp"
echo "nb_ramp_v = $&nb_end"
echo "ibias_ratio = $&ratio"
echo "startup_leak_ua = $&leak"
.endc

.end
