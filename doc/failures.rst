.. ==============================================================================
.. failures.rst -- design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each entry is a failure met while the design was brought up, with its cause
and the fix that went into the sources. Figures are from the schematic at tt
unless another corner is named.

1 Gain far below the budget on the first array
----------------------------------------------

The first array, with 2 um input fingers, reached 8.6 dB at 2 GHz on code 17
and -7.3 dB of S11 (sparam bench, tt). The gm_cell bench showed 3.2 fF of gate
capacitance per 2 um finger, 1.33 pF per side, where the budget allowed
0.7 pF. The coupling capacitor divided the signal by 1.1 dB against it, and
the gate capacitance alone broke the input match. The device figures of the
plan had used the model's intrinsic capacitance, which leaves out overlap and
the Miller part from the cascode node.

Fix: 1 um input fingers at about 31 uA each (gm/Id near 8), 0.69 pF of gate
per side, and 15 pF coupling capacitors.

2 Load impedance lost to the series resistor and the stabiliser
---------------------------------------------------------------

With 20 ohm of rppd a side in series with the inductor and a 0.2 pF
stabiliser, the differential load reached only 57 ohm at 2 GHz, because the
series resistance lowers the parallel resistance of the inductor branch to
about 340 ohm and the stabiliser's series R-C dissipates in the band.

Fix: about 2 ohm of rppd a side, a 55 fF stabiliser with 260 ohm a side, PMOS
sources at 0.3 um and Vsg near 0.65 V (less drain capacitance for the same
output resistance) and the inductor retuned to 7 nH. The load now reaches
about 71 ohm at 2 GHz (a scratch current-injection deck on the schematic at
tt, not kept in the project).

3 Upper steps too large from disabled-cell loading
--------------------------------------------------

With the plain weights the steps rose from 1.47 dB at the bottom to 1.88 dB
from code 16 to 17 (sparam, tt), because a disabled finger adds 21 uS of
output conductance through its two cascodes on a shared source (gm_cell
bench). The counts are now solved with that loading in pga/fingers.py, which
predicts 1.42 to 1.60 dB.

4 Peak gain below 10 dB at every corner
----------------------------------------

Code 17 reaches 7.82 dB at ss_cold and at most 9.86 dB over the four corners
from 1.6 to 2.4 GHz (signoff run, schematic). The transconductance per gate
capacitance is bounded by the input match, and the load by the 100 ohm PA,
so the gain stays near 10.5 dB at 26 mA. At ss_cold the constant-gm reference
also falls to 61 % of its tt current. The second cut (entries 6 and 7)
fixes it.

5 vcas settles too slowly after the 17 to 0 jump
------------------------------------------------

vcas is 10.9 mV from its final value 1.5 ns after the jump, against 2 mV
(whole bench, schematic, tt). The rising crossed-cascode gates draw about
0.8 pC from vcas while the falling switched gates dump theirs to vss, so the
charge is not returned, and the buffer recovers it with about 3.5 ns of time
constant. The amplitude error stays at 0.08 dB. Not fixed yet; the item is in
signoff/pending.

6 Second cut, first step: input resonator, larger array, lighter load
----------------------------------------------------------------------

The gate node was held near 0.7 pF a side by the input match, and the
output by about 4 mS of loss beside the PA. A 9 nH Q-8 coil now sits across
the gates and resonates them near 2 GHz, so the array grew to 740 fingers a
side at 18 uA each under 0.42 um cascodes (gm_cell bench, tt: 0.165 mS and
1.66 fF a finger). The counts were solved again for 11.5 uS of disabled
loading a finger, in even numbers so that each cell splits about the array
centre. The PMOS sources went from 1300 um to 1000 um at 0.3 um, the series
rppd from 2 ohm to 1 ohm a side, and the output coil from 7 nH to 7.5 nH.
The reference was left as it was, with its replica scaled to the new finger.

The table gives the figures after this step (sparam, compression and whole
benches by `signoff sim` without mismatch samples, schematic with estimated
wire loads).

========  ==================  =============  ================
Corner    Band minimum, dB    Worst S11, dB  Other
========  ==================  =============  ================
tt        12.13               -13.81         27.45 mA supply
ss_hot    11.33               -13.49         +1.40 dBm P1dB
ss_cold   10.21               -14.03
ff_cold   12.43               -13.99
========  ==================  =============  ================

The ss_cold corner stays below the 10.5 dB target because the reference
current still falls there.
