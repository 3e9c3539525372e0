* ==============================================================================
* peaking_inductor.spice -- lumped shunt-peaking inductor, Q of 8
* ==============================================================================
* Drawn outside the core as a symmetric spiral; this lumped model stands in
* for it. The series resistance gives a Q of 8 at 2 GHz.

.subckt peaking_inductor a b inductance=10n
.param quality=8 fq=2e9
lcoil a mid {inductance}
rloss mid b {6.2832*fq*inductance/quality}
.ends peaking_inductor
