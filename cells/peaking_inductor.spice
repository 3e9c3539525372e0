* ==============================================================================
* peaking_inductor.spice -- lumped symmetric coil, Q of 8, winding capacitance
* ==============================================================================
* The coil is drawn outside the core as a symmetric octagonal spiral and is
* modelled here by a lumped inductance whose series resistance gives a Q of 8
* at 2 GHz.
*
* The winding's capacitance to the substrate is taken from a coil of the kit's
* inductor3 geometry on TopMetal2 with 4 turns, 8 um wide and 2.1 um apart.
* Its inductance follows the modified Wheeler expression for an octagon, which
* gives 215 pH for the PCell's default two-turn coil against the kit's own
* estimate of 221.5 pH. The kit's extraction figures for TopMetal2 over the
* substrate are 3.233 aF/um2 of area and 31.175 aF/um on the outer and inner
* edges of the winding.
*
*   inductance  inner   outer   metal      area   edges  total
*   10 nH       278 um  354 um  33500 um2  108 fF  65 fF  174 fF
*   9.4 nH      263 um  340 um  32000 um2  103 fF  62 fF  166 fF
*   7 nH        203 um  280 um  25600 um2   83 fF  50 fF  133 fF
*   6.4 nH      188 um  265 um  24000 um2   78 fF  47 fF  124 fF
*
* The total is 37 fF + 13.7 fF/nH times the inductance, within 1 fF from 5 nH
* to 12 nH, so a retuned coil carries its own winding. Half of it is placed
* at each end.

.subckt peaking_inductor a b vss inductance=10n
.param quality = 8
.param fq      = 2e9
.param winding = {37e-15 + 13.7e-6*inductance}

lcoil a mid {inductance}
rloss mid b {6.2832*fq*inductance/quality}

* winding to substrate
xwinda a vss cparasitic c={winding/2}
xwindb b vss cparasitic c={winding/2}

.ends peaking_inductor
