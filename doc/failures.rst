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
also falls to 61 % of its tt current. The second cut (entry 6) lifts every
corner above the row, and the reference is still open (entry 7).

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

7 Constant-gm loop on unit fingers, built and not kept
------------------------------------------------------

The reference runs on 1 um devices, so its current follows 1/(mu R^2) and
falls at ss_cold. A cascoded constant-gm loop on the array's own unit finger
(1 um by 0.13 um at about 18 uA), nine fingers against 144, with its diode
side as the replica for vgn, was built to replace it. It held unit gm times R
within -4.3 % to +0.3 % of tt over the four corners and spread its current
4.2 % at one sigma in 20 mismatch samples (bias_op, schematic), and a
flipped-follower vcas buffer with 6.3 pF returned a 1.5 pC step within
1.6 mV at 1.5 ns in bias_op. The way there met these failures:

* The start-up injector fed only the nb diode, because the loop's cascodes
  wait on vref, so the loop stayed near 0.1 uA at both slow corners.
* A start-up pull-up gated by vcas, and then by vref, stayed off while the
  loop was off, which left a stuck state at ss_cold.
* A PMOS mirror at 0.5 um moved gm times R by -6.5 % at ss_cold, and a loop
  ratio of four spread the current 8 % at one sigma.

It was not kept, for two reasons found once it ran in the whole core. The
operating point of pga_core at ss_cold, and in the mismatch samples at tt,
failed gmin and source stepping and was found only by ngspice's transient
fallback, so each operating point took about 45 s and the sparam bench at
ss_cold ran past its time limit in the sign-off run. Raising itl1, reltol,
gmin or vntol, nodesets on the loop nodes, the first buffer in its place and
a loop without its start-up all failed alike (design deck of pga_core at
ss_cold, not kept). And in the whole bench vcas was still 19.0 mV away 1.5 ns
after the 4 to 17 jump at tt, because the bench's single charge pulse does
not represent the array's drivers. The first reference, with its replica
scaled to the 0.42 um cascodes, is back in place, and the item stays in
signoff/pending.

8 Extracted fingers simulated eight times slower with more gate capacitance
---------------------------------------------------------------------------
Magic extracts each finger of the drawn array as its own device, 8,340 in
all, which made the sparam bench take about 36 minutes a corner. The kit's
model also gives a lone finger more gate capacitance than the same finger in
a multi-finger device: ten separate 1 um fingers read 12.5 fF at tt against
8.9 fF for one device of ten (a design deck, not kept). Every RF bench
therefore simulates the extraction with the fingers of each drawn device
joined into one device of the kit's multi-finger form (pga/merge.py), 578
devices with every extracted capacitor kept, which is how the layout draws
them. With separate fingers the band minimum of code 17 at tt was 10.92 dB
against 11.93 dB joined, both with the coils of entry 6 (a design deck of
pga_core at four codes, not kept). The coils were then retuned to 10 nH at
the gates and 7 nH at the output for the joined extraction.

9 Constant-gm loop beside the first reference: no operating point at ss_cold
----------------------------------------------------------------------------

The loop of entry 7 was built a second time beside the 1 um reference, taking
only vref from it, with its current copied into the four-finger replica that
makes vgn. Its first form had a start-up sink gated by nb, and then one
switched by the loop's diode node. In a design deck of pga_core with the core
extracted at ss_cold (codes 17, 16, 1 and 0, not kept), the operating point
again failed gmin and source stepping at some codes and came only from
ngspice's transient fallback. Changing abstol, vntol, itl1, gminsteps, rshunt
or the solver (KLU) moved which codes failed and cured none. In one form the
fallback ended with the whole core off, 0.28 mA from the supply, so that
fallback does not even ensure the on state.

The same deck narrowed the cause. The bias subcircuit alone converged by gmin
stepping; pga_core with the loop built but its current kept out of vgn
converged; and pga_core with the loop driving vgn but the common-mode loop
replaced by a fixed vpg converged. The failure needs both loops: the reference
loop has an off state that only its start-up leaves, and, as read from these
runs (not proven), the jump from that state while gmin steps down is one that
the core and its common-mode loop cannot follow.

Fix: a sink of about 0.4 uA that is always on (a 0.15 um by 40 um NMOS with
its gate on vdd) on the loop's PMOS diode, so the loop has no off state and
needs no switch, and the 1 um reference's start-up pull-up always on too. The
operating point of pga_core then converged by gmin stepping at all four
corners and all four codes of the deck. This third attempt is the design's
reference. With the cascode reference of entry 10, the sign-off run of the
final commit (core extracted) gives a band minimum of 12.14 dB at tt,
11.03 dB at ss_hot, 11.08 dB at ss_cold and 12.88 dB at ff_cold, S11 of
-13.58 dB at worst, 27.99 mA at tt and a P1dB of +1.83 dBm at ss_hot. Unit gm
times rppd is 0.1876 at tt and 0.1773 at ss_cold, and the loop current
spreads from 157.1 to 172.1 uA in the 20-sample run.

10 Loop gm times R under its row at the slow, cold crossing
-----------------------------------------------------------

With the cascode reference at 4 kohm, the crossing run (doc/crossings.rst,
then made on commit 0f99f0f) gave unit gm times rppd of 0.1714 at ss_bcs_cold
against the row's 0.172, and the replica's input device sat 6.7 mV below its
saturation voltage there and 6.9 mV below at ss_cold (bias_op). The loop
devices and the array's input fingers share that low Vds, where gm per
current falls. A cascode reference 12 mV to 37 mV higher over the corners
(xrv 21 um against 15 um) brought the margin to 14 mV at ss_bcs_cold and
15 mV at ss_cold, gm times rppd to 0.1734 there, and P1dB at ss_cold from
+0.71 dBm to +1.54 dBm (compression, core extracted).

Fix: xrv is 21 um, about 5.5 kohm. The crossings were run again on commit
21a8f35, and every figure with a row met it.


11 Model far from the transistors with the outputs near the PMOS limit
----------------------------------------------------------------------

While a planted circuit fault was chosen for the model, the lower resistor of
the sensed divider in the common-mode loop was drawn 24 um long instead of
42 um. The outputs then sat at 0.907 V at tt instead of 0.680 V, and the model
gave a P1dB of -2.44 dBm where the compression transient beside it gave
+4.68 dBm, with the gain 0.314 dB off at 2 GHz (model bench at tt, core
extracted, a trial that is not kept). The model holds the output common mode
at its operating point. In the transistors the PMOS sources leave saturation
on the upward peaks, their mean current falls, and the outputs' common mode
moves down within the window until the sources regain their headroom. This
cause was read from the operating points and not traced further.

Not fixed. With the design's own operating point the model's P1dB lies within
0.3 dB of the transistors' at every corner, and the row model_p1db_gap holds
it there. The model is not meant for a circuit whose sources sit at the edge
of saturation, and a fault of that kind was not kept as the model's planted
fault.

12 Third vcas buffer, built and not kept
----------------------------------------

A third try at the vcas row replaced the buffer in bias with a flipped
voltage follower (design decks at tt, not kept; whether they held the core
extracted or on its schematic was not recorded). Its best
sizing left vcas 2.49 mV from its final value 1.5 ns after the 17 to 0 jump,
against 22.3 mV with the buffer in the design, but 12.8 mV after the 0 to 31
jump, and it moved the DC level of vcas by more than 20 mV from the level the
cascode reference asks for. The charge does not leave vcas
at the edge: the drivers in the array switch between 0.55 ns and 1.45 ns after
the clock edge, so the buffer has less than 1 ns to return it. Returning it in
that time needs either about 0.55 nF on vcas or about 0.65 S of output
conductance in the buffer, neither of which fits the core or its current
budget.

Not fixed. With entries 5 and 7 this is the third recorded attempt, and the
cause lies in the array: each driver draws one cascode gate's charge from
vcas and dumps the other's to vss. A mend there (drivers that swap the charge
between the two cascode gates, or a driver supply apart from vcas) changes
the drawn core and was not built. The row stays in signoff/pending with its
best figure.


13 Model bench gave no OIP3 under its planted fault
---------------------------------------------------

The first full sign-off run with the model's planted fault (the output
peaking coil in picohenry) failed the faults check on commit 761e97d: three of
the four corners gave no OIP3. With the coil all but shorting the outputs, the
compression transient that the model bench runs beside the model never fell
by 1 dB (at most 0.536 dB at tt), and the bench stopped on that error before
it printed any figure. The fault was meant to be caught by the OIP3 row, which
never got a value.

Fix: a P1dB that the transistors do not reach is left out of the bench's
figures with a note on stderr, as the model's own P1dB and ACPR already were,
so only the rows that need it (model_p1db_gap) read as not measured and fail.
OIP3 is printed, and under the fault it reads -5.55 dBm at tt against 6 dBm
(model bench on a patched copy, core extracted). The CI runs of commits
a0139cb and 9d605c0 catch the fault.


14 Break before make in the cells
---------------------------------

After the jumps from 4 to 17 and from 0 to 31 the output common mode was 58
to 70 mV from its final value 1.5 ns after the clock edge at ss_hot and
ss_cold (whole bench of the sign-off run of bb7bb47, core extracted), against
30 mV. A minimum inverter made enb for every switched-cascode driver of a
copy, while the crossed drivers took en directly. On an enable the crossed
cascode turned off about 0.8 ns before the switched one turned on, and the
cell's source node fell to 120 mV against a Vdsat of 165 mV at ss_cold.

The drivers are now fed by two cross-coupled NOR gates, whose outputs cannot
both be high, so the opposite cascode conducts before either one lets go, in
both directions. The turn-off edge goes through two PMOS in series and is the
slow one. Three attempts were made (whole bench, core extracted):

1. NORs of one finger an input and the minimum inverter. The order held, but
   disabled cells kept three cascodes on for more than 2 ns after the edge,
   and the amplitude error of code 0 was 3.00 dB at ss_cold (commit bb73b90).
2. Two fingers an input and a two-finger inverter. The switched cascode comes
   on 0.32 to 0.47 ns before the crossed one turns off at ss_cold and ss_hot
   (jump decks, not kept). The common mode settles within 16.6 mV at ss_cold
   and ss_hot and 26.7 mV at tt, but 30.16 mV after 17 to 0 at ff_cold,
   where vcas is still 32.2 mV low (commit d86616a). With the vcas servo of
   entry 15 it reads 32.7 mV there (commit 489e404 merged with the NORs).
3. The same cells with the vcas decoupling raised from 48 pF to 64 pF. The
   common mode then settles within 25.2 mV at ff_cold and 19.9 mV at tt after
   17 to 0 (design runs on a copy of commit ce2ecaa with the larger capacitor,
   which is commit b80e5e0).

Fix: the NOR pair and 64 pF on vcas. The row vocm_settling holds the output
common mode at every corner. The NOR pair widens the drawn array from
156.7 um to 210.2 um. The vcas droop that remains is the charge that the
drivers take from vcas (entry 12).

15 Input devices near triode at the slow, cold corner
-----------------------------------------------------

At ss_cold the array's input devices kept 11 mV of Vds above Vdsat and the
replica 15 mV, against 50 mV in the plan, while the cascodes had over 300 mV
to spare (bias_op and the gm_cell bench at the circuit's own bias, commit
bb7bb47). vcas came from a stack of four short devices plus a current
through rppd, whose Vgs follows the cascode rather than the input device's
saturation voltage.

Fix: a servo sets vcas so that the replica's input drain sits at vref, one
loop finger's current through about 15 kohm of rppd. The loop holds gm times
rppd constant, and a finger's saturation voltage is close to 2 I/gm, so vref
follows it. The replica keeps 55.9 mV at ss_cold and the array's own input
device 51.9 mV (bias_op and gm_cell, schematic, commit 489e404). The rows
vds_margin and cell_vds_margin hold both at every corner.

16 vcas pass device in triode at 1.08 V and 85 C
------------------------------------------------

The vcas buffer's pass device had 125.6 mV of Vds against 190.3 mV of Vdsat
at ss_hot, so its loop gain there was 23.1 dB. With the input devices' 50 mV
margin of entry 15, vcas sits 0.95 V to 0.98 V at 1.08 V, so a PMOS pass
device from vdd keeps about 0.11 V. Three attempts were made:

1. The buffer as it was: 125.6 mV against 190.3 mV (design review).
2. The servo's pass device as a mirror of its own diode at 80 uA, 40 um at
   0.13 um: -62.0 mV of margin at ss_hot (bias_op, commit 489e404).
3. A sweep of sg13_lv_pmos at 85 C over width, length and current, down to
   0.05 uA in 40 um (a device deck, not kept): the kit's model gives no
   saturation voltage below 137 mV at 0.13 um or 122 mV at 1 um.

Not fixed. An NMOS pass device would need its gate above vdd, and a PMOS
pull-up beside it would only move the triode device there. The servo is
stable, with 70.8 to 81.7 degrees of margin (vcas_loop, commit b80e5e0), and
its loop gain at ss_hot is 27.2 dB. The row vcas_pass_saturation stands in
signoff/pending with its best figure.

17 Coils detuned by their winding capacitance
---------------------------------------------

The lumped coils had no capacitance, so neither could self-resonate inside
the 10 GHz that K and Delta are judged to. The winding of the kit's inductor3
geometry on TopMetal2 (4 turns, 8 um wide) puts 166 fF on a 9.4 nH coil and
124 fF on a 6.4 nH one, half at each end, and the coupling capacitors' bottom
plates add 82 fF each on the pins. With the coils as they were, the input
resonance moved from 2.00 GHz to 1.88 GHz and the band minimum at tt fell
from 12.14 dB to 11.90 dB (sparam, core extracted, commit b5aff14 before the
retune).

Fix: the input coil is 9.4 nH and the output coil 6.4 nH, which centres S11
on 2 GHz and evens out the band edges. K has no dip at either coil's
self-resonance, 8.06 GHz and 11.27 GHz differential.

18 Noise figure referred to the bench temperature
-------------------------------------------------

The noise bench divided the input-referred density by 4kT times 100 ohm at
the bench temperature and left the source at that temperature, and it counted
the PA's 100 ohm as the driver's noise. At 85 C that is not the standard
noise figure. Setting the source resistors to 290 K with their instance
parameter temp did not work: in .noise, ngspice 45 took temp=16.85 as 317 K
at 27 C, an offset on the circuit temperature like dtemp (a wire deck, not
kept).

Fix: the bench sets dtemp on the source resistors from the bench temperature,
the PA resistor is noiseless, and the post script refers the density to
4kT0 times 100 ohm with T0 at 290 K. A matched 3 dB pad at -40 C, 27 C and
85 C gives 1 + T/T0 in ngspice within 0.005 dB (tests/test_noise.py). The
model's noise figure uses the same reference.

19 The array's row at a bias the circuit never has
--------------------------------------------------

The gm_array and gm_cell benches held the gates at 0.62 V, vcas at 0.92 V and
the outputs at 0.66 V or 0.68 V at every corner, while the circuit's own bias
moves vgn from 0.55 V to 0.71 V and vcas from 0.90 V to 0.95 V. The array's
92.4 mS at ss_hot described none of the circuit's states.

Fix: both benches take vgn and vcas from the bias block in the same deck and
hold the outputs at its vcm. At ss_hot the array then gives 109.7 mS against
the same 85 mS row (gm_array_gm, core extracted, commit 7d4be1d).

20 The array's configuration failed on its undrawn bias block
-------------------------------------------------------------

Once the gm_array bench held the bias block in its deck (entry 19), the
clean-clone CI run of commit b80e5e0 ended SIGNOFF FAIL in signoff/gm_array:
its spec check reported that the bias block has no layout yet. In an analog
configuration, signoff judges every row on the extracted netlists, and a row
whose bench holds a block with no layout fails, whatever its figure. The
array itself is drawn; the bias block is not (jewelstep_pga architecture,
section 13, More drawn blocks).

Fix: the row stands in signoff/pending as gm_array:spec:array_gm with that
reason, and signoff holds it on the bias block's schematic in the item
array_gm/schematic against the same 85 mS. The clean-clone run of 4fee7e0
ended SIGNOFF OPEN with only that row open, and the item gave 110.67 mS at
ss_hot, its worst corner, on the schematic. The row closes when the bias block
is drawn.

21 Shared series gate in the tap switches
-----------------------------------------

With one 2 kohm gate feed for both series devices of a path, the ladder bench
gave 39.6 dB of isolation at 2.4 GHz for an off path, against the 60 dB row
(design runs at tt, input_net on its schematic with the array extracted). The
shared gate followed the tap through the first device's Cgs and drove the
second device's channel, which carried the signal past the shunt.

Fix: each series gate has its own 2 kohm feed, and the off path gives
79.4 dB.

22 Operating point in source stepping with narrow gate feeds
------------------------------------------------------------

With the 2 kohm gate feeds 0.5 um wide and 4 um long, every operating point
of the core fell back to gmin and source stepping. An operating point of
pga_core took 14.3 s, against 4.8 s with the input network before the taps,
and the sparam bench took 187 s at tt (design runs, input_net on its
schematic with the array extracted).

Fix: the feeds are 1 um wide and 8 um long, of the same resistance. The
operating point converges by dynamic gmin stepping, and the sparam bench takes
106 s at tt.

23 Ladder bench driven from one side
------------------------------------

The ladder bench first drove its 100 ohm source from one pin with the other
end of the source at ground, as the noise and model benches do, which is
exact for a balanced network. With the centre tap on vss, that drive fed only
the positive half of the ladder. A planted fault in the negative half, its
lowest segment 71.68 um wide instead of 267.1 um, then moved the tap error
only from 0.040 dB to 0.090 dB, inside the 0.15 dB row (ladder bench design
runs at tt, input_net on its schematic with the array extracted).

Fix: the bench drives the source balanced about ground, and the same fault
gives a tap error of 6.54 dB. It is kept as the planted fault of the row
ladder_tap (tests/faults/ladder_segment_width.patch).

24 Output common mode after a coarse change
-------------------------------------------

With the coarse word changing on the whole bench's edges, the output common
mode stood 27.5 mV from its final value 1.5 ns after the first edge at tt,
against the 30 mV row (whole bench design run, core extracted), and the same
run without a tone gave the same departures, so the cause was not the
signal. The same run with the coarse word held at 0 gave 7.4 mV and 2.2 mV in
the windows where the coarse word had changed. A short transient of pga_core
at code 4, with the tap selects stepping from state 2 to state 0 and no
tone, showed why. While the series gates of the two paths charge and
discharge through their 2 kohm feeds, the channels draw and release charge
that does not cancel, because each device conducts only above its threshold.
The summing nodes' common mode moves about 5 mV, and the coupling capacitors
pass 92 % of it to the gates, which the array turns into 33 mV of output
common mode 1.5 ns after the edge (design runs at tt, core extracted).

Three changes were tried on that transient:

1. Gate feeds of 1 kohm. The edges are faster, but the departure 1.5 ns
   after the edge grew to 60 mV, and it was gone only after 3 ns.
2. Gate feeds of 4 kohm. The departure is spread over a longer time, 1.8 mV
   at 1.5 ns but 20 mV at 3 ns, so it only moves the peak past the instant
   that the row reads, and it was not kept.
3. A centre tap on the gate coil, decoupled to vss. The tap is a virtual
   ground for the signal, and its capacitance holds the gates' common mode.
   20 pF gave 16.7 mV 1.5 ns after the edge, 40 pF gave 8.4 mV and 60 pF
   6.2 mV.

Fix: the gate coil is centre-tapped onto 40 pF of cap_cmim (163 um square).
The halves are modelled as two uncoupled 3.4 nH coils, each with its own
winding capacitance, so the gate node carries 37 fF more winding than one
6.8 nH coil. With it, peak gain and S11 at tt moved from 11.50 dB and
-11.92 dB to 11.53 dB and -11.76 dB (sparam design runs, core extracted).

25 CI over its CPU budget with the coarse states
------------------------------------------------

The clean-clone CI run of commit 492ddb2 ended SIGNOFF OPEN with only listed
items open, but took 171 minutes of CPU time (user time of .ci/run, 42
minutes of wall time on 8 cores), against the 150 minutes that CI allows. The
coarse codes add four sp analyses a code run to the sparam bench, its mismatch
samples included, the whole bench and the model bench grew with the tap
switches, and the planted fault of the output coil in picohenry was caught on
the OIP3 row, so it ran the whole model bench again at every corner, compression
transient included (about 45 CPU minutes).

Fix: the same fault is caught on the peak_gain row, which runs the sparam
bench alone at each corner. The model keeps its rows on the product
(model_gain, coarse_model_gain, oip3 and model_p1db_gap), but no planted
fault is aimed at the model any longer.

26 Whole bench timed out at ss_cold
-----------------------------------

The CI runs of commit 493f12d with and without ../shared beside, run side by
side on one 8-core machine, both ended SIGNOFF FAIL: the whole bench at
ss_cold had not finished after its 20 minutes, so the function and
vocm_settling rows had no value there. Run alone, the same bench took about
14.7 minutes at ss_cold and 7 to 9 minutes at the other corners (CI run of
492ddb2). Why the ss_cold run takes twice as long was not looked into.

Fix: the whole bench is given 30 minutes, the most that signoff allows a run.

27 Coarse changes that shorted the outgoing tap
-----------------------------------------------

In the first tap switches a path's shunt turned on from the select's first
inverter, about 0.3 ns after the select fell, while its series gates
discharged through their 2 kohm feeds and stayed above threshold until about
1.5 ns (tt). For about 1.2 ns the outgoing path shorted its tap and the
summing node to vss. On every change out of state 0 the pin's envelope fell
9.5 dB, and on the whole bench's change from code 0 of state 0 to code 17 of
state 2 the fine part arrived first and the output rose 7.8 dB above both
levels (whole bench design run at tt on commit dcd19a7, core extracted). No
row read the envelope inside the first 2 ns of a window.

Fix, in part: the decoder lowers before it raises (entry 34), and rows of
the project's own read the output and pin envelopes through every change on
the changes bench and through the whole bench's coarse changes. Tap switches
that break before they make were built (entries 28 to 33), but they did not
land (entry 36), so the switches are still those described here and the
envelope rows stand in signoff/pending.

28 Discharge devices held on in the off state
---------------------------------------------

In the break-before-make switches (entries 28 to 33, on commit 518ece9), with
the NMOS that discharge an outgoing path's series gates left on while
the path is off, the switch capacitance on a summing node rose from 377 fF to
469 fF (ladder bench, tt), because each off gate was then held at vss instead
of following its channel through the feed.

Fix: the discharge devices conduct from the select's fall until the shunts
are on, and the gate feeds then hold the gates low. The switch capacitance
is 393 fF at tt.

29 Slow idle sense
------------------

A four-input NOR on all four series gates of a path, with its four PMOS in
series, raised the path's idle line about 0.45 ns late, and the gap between
break and make was 0.80 ns at tt.

Fix: a two-input NOR on the sum-side gates of both sides. The tap-side gates
share the same driver chain and cross threshold with them.

30 Fast make into state 0
-------------------------

A make that charged path 0's series gates fully by an 8 um PMOS pulse, with
2 kohm feeds, pulled the pin's envelope 1.7 to 2.0 dB below its steady level
on every change into state 0 (tap_timing design bench, tt), because the gate
resonator fills from the pin itself. 2 kohm feeds without the pulse gave
1.0 dB and 4 kohm feeds 0.77 dB.

Fix: path 0 is only pre-charged weakly and made through its feeds, while
paths 1 and 2, behind the ladder, are charged fully by a long pulse. This
leaves the changes into state 0 slow at the slow corners (entry 33).

31 Slow makes of the lower paths
--------------------------------

With 6 kohm feeds and a short pre-charge on every path, the output was still
5 to 7 dB from its final level 2 ns after a change at ss_cold (tap_timing
design bench). On the changes bench at tt, with the decoder's delay cell on
every rising output, the junction downward (code 9 of state 0 to code 17 of
state 1) rose 2.53 dB above both levels, and 4.17 dB at ff_cold (design runs
on a trial merge of the decoder and those switches, core extracted). After
the outgoing path breaks, the gate resonator keeps its signal, because no
source loads it, so the coarse part lowers the gain only once the incoming
path conducts, and the fine part's raise came first. A trial with the
longer delay cell sg13g2_dlygate4sd3_1 on the enables brought the overshoot
to 0.47 dB at tt but left 2.31 dB at ff_cold, and it would cost about
0.35 ns of the decoder's setup slack at the slow corner, which has 0.17 ns.

Fix: paths 1 and 2 are charged fully by a long pulse, so a change into
state 1 or 2 makes soon after it breaks. The same junction then rose 0.25 dB
at tt and 0.93 dB at ff_cold above the higher level.

32 Unequal feeds on the taps
----------------------------

2 kohm feeds on paths 1 and 2 with 5 kohm on path 0 raised the ladder
bench's tap error from 0.017 dB to 0.124 dB at tt, because a gate held
through 2 kohm follows its channel less and puts more loss on its tap.

Fix: 5 kohm feeds on every path.

33 Changes into state 0 at the slow corners
-------------------------------------------

With path 0 pre-charged weakly and made through 5 kohm feeds (entry 30), the
output was still 1.84 dB (ss_hot) and 2.96 dB (ss_cold) below its final level
2 ns after a change into state 0, against 0.5 dB, while the pin stayed within
0.91 dB (tap_timing design bench on commit 518ece9). The feed takes the gates
through threshold at only about 0.2 V/ns at ss_cold. Five two-speed makes
were tried, each adding a PMOS that takes the gates to vdd once they are
sensed above threshold, with a NAND sense of four strengths or the path's own
idle sense as the trigger. Every sense fired after 2 ns at ss_cold, and its
gate load slowed the feed, so the settling grew to 3.08 to 3.72 dB. A 4 kohm
feed with a 3 um pre-charge gave 1.1 dB at ss_cold but put the pin 1.03 dB
down at ff_cold.

No fix was found. A pre-charge bounded by a threshold replica, and a finish
triggered by a sense that tracks the threshold without loading the gate, are
not built.

34 Decoder output gate on a long line
-------------------------------------

Each decoder output is its register ANDed with the same register through
one delay cell. With the AND gate driving the 150 fF of a line alone, its
edge took 0.49 ns, and the setup slack at the slow corner fell to 0.037 ns
(routed decoder). A buffer sg13g2_buf_4 after the gate gave 0.074 ns.

Fix: a buffer sg13g2_buf_8 after each gate, 0.172 ns of setup slack. The
flow keeps the delay cells, gates and buffers untouched from synthesis on,
because its repair steps read a delay cell or a plain buffer as removable,
and a row checks all 21 output stages in the routed netlist.

35 Longer cascodes and peak gain
--------------------------------

Cascodes 0.25 um long narrowed the spread of the span from code 9 to
code 17 over the corners to 0.255 dB, but took peak gain to 9.93 dB at
ss_hot, below its row (sparam design runs on the extracted core with the
lengths changed in its netlist). The cell's transconductance at 2 GHz fell
0.33 dB there and its output capacitance rose about 8 %. 0.22 um gave a
spread of 0.286 dB and 10.05 dB, and 0.18 um 0.316 dB and 10.22 dB.

Fix: cascodes 0.2 um long, redrawn, with the disabled-finger correction of
pga/fingers.py taken at 9.5 uS, the value that centres the junction steps
over the corners. The span's spread is 0.299 dB, which the 0.15 dB window
about 12.0 dB cannot hold (signoff/pending).

36 Break-before-make switches in the whole circuit
--------------------------------------------------

With the break-before-make switches of entries 28 to 33 (commit 518ece9) and
the decoder of entry 34, the changes bench met its overshoot and pin rows at
tt and ff_cold. The sign-off run of the merged design (commit 0ab439d, core
extracted) failed the locked function row at ss_cold (1.40 dB) and the
output common mode after a change at every corner (51.6 mV at tt, 216 mV at
ss_cold, against 30 mV), both on the changes into state 0 and, for the
common mode, on every coarse change at ss_cold. Its whole bench's change from
code 0 of state 0 to code 17 of state 2 rose 8.4 to 11.4 dB above both
levels. That change lowers the coarse level by 27 dB, and after the outgoing
path breaks the gate resonator keeps its signal until the next path
conducts, which takes longer than the decoder's one delay cell holds the fine
part back.

Fix: none found in the time. The tap switches are those of commit a16f2a3
again, and the envelope rows stand in signoff/pending. A change whose coarse
part lowers the gain needs the gate resonator emptied before the fine part
raises it, for example by the incoming path's sum-side device with its shunt
still on, and the common-mode charge of the faster gate edges must be
balanced.

37 Operating points with the decoder at ss_cold
----------------------------------------------

With the decoder's delay cells, AND gates and output buffers in the circuit,
the operating point of pga with its decoder at ss_cold failed by gmin
stepping, source stepping and the transient fallback alike, on the changes
bench in the sign-off run of commit 0ab439d and on the whole bench in a
design run of the design that landed, whose last node voltages were not
numbers. Whether it converged depended on the words at the decoder's inputs
through reset.

Fix: the changes and whole benches put 1 Tohm from every node to ground
(.option rshunt), far below any device's leakage, and the operating point
then converges by dynamic gmin stepping (design runs at ss_cold). The changes
bench also holds word 4 at its inputs through reset, as the whole bench does.

38 No planted fault on the model
--------------------------------

Since entry 25 the planted fault of the output coil in picohenry was caught
on peak_gain, and no planted circuit fault moved a figure of the model, while
the specification asks for one. The model bench ran the compression
transient beside its block decks, so a fault aimed at it cost about 45 CPU
minutes.

Fix: the model bench gives the model's own figures and its gain agreement
from the transistor reference and the block decks alone, about 2.7 CPU
minutes at tt, and the P1dB agreement runs on the compression bench, whose
compression transient runs beside the model's block decks. The coil fault is
aimed at the model's OIP3, which it takes to -6.18 dBm at tt (design run on commit
dcd19a7).

39 Planted faults that no longer applied
----------------------------------------

The CI run of commit 9f632a3 ended SIGNOFF FAIL on its faults stage: the
planted faults crossed_cascode_on_own_output and crossed_gate_per_half no
longer applied, because their context lines still named the 0.13 um
cascodes. Every spec item outside the pending list was met in that run.

Fix: both patches are written again against the 0.2 um cell, with the same
change to the circuit. The compression bench also takes over the model's
P1dB agreement, so the compression transient runs once a corner instead of
twice; that run used 174 CPU minutes against 150.

40 Tap difference over the corners
----------------------------------

State 1's tap error less state 0's was 0.076 dB at ss_hot and 0.070 dB at
ss_cold against 0.05 dB (sparam of the CI run of commit 9f632a3). Half of
path 0's source resistance is the fixed 50 ohm source, while paths 1 and 2
see rppd almost alone, so their source resistance follows the rppd corner
about twice as fast: 2.24 ohm above path 0's at ss_hot against 0.90 ohm at tt
(an operating point of the ladder and its series resistors alone), and each
ohm between two paths moves their gains apart by about 0.04 dB at 2 GHz.
Series resistors 1 um long, whose contact heads do not follow the sheet
corner, and sized to the middle of the corners' spread rather than to tt,
took the difference to 0.039 dB at most; but with state 2's resistor sized
alike the junction from state 1 to state 2 fell to 1.287 dB at ss_hot, below
its 1.3 dB window, because the span from code 9 to code 17 is 12.21 dB there
and the old tap errors had hidden it (sparam design runs at the four
corners on commit 2b33e60 with the resistors changed, core extracted).

Fix: state 2's series resistor 13.85 um wide, so that tap 2 sits about
0.025 dB below tap 1 at every corner; the tap difference is at most
0.039 dB and the junction steps 1.319 to 1.633 dB in the same design runs.

41 Phase lead on the lower tap paths
------------------------------------

The phase step at a junction is the fine span's phase from code 9 to
code 17 (3.4 deg at tt) plus the lag of the lower state's tap path behind the
upper one's, 4.86 to 6.93 deg over the corners with the tap resistors of
entry 40 (sparam design runs). A third trial, after the two of cap_cmim across
the upper ladder arms, put cap_cmim across the tap series resistors, 0.5 pF
on path 1 and 0.7 pF on path 2: the step fell only to 5.34 deg at tt and
6.39 deg at ss_hot, while the ladder bench's flatness rose to 0.50 dB at tt
against its 0.2 dB row (sparam and ladder design runs on commit 2b33e60 with
the resistors of entry 40, core extracted).

Fix: none; the capacitors were not kept, and the junction phase stands in
signoff/pending after three recorded trials.

42 Tap side emptied by a pulse before the shunt
-----------------------------------------------

A trial of the tap switches emptied each path's tap-side series gates at
once when its select fell, by two 16 um NMOS in series gated by the
inverted select and by the select through a slow inverter pair (0.3 to
0.5 ns), and turned the shunts on from a NOR of the select and that delayed
select, so that an outgoing path never joined its tap to vss; the sum-side
gates still fell through their 2 kohm feeds. On the changes bench the pins'
envelope departed 2.14 dB at tt, 3.94 dB at ff_cold and 1.00 dB at ss_cold
and ss_hot (against 9.52 to 10.84 dB), the output settled within 0.15 dB at
tt and 1.36 dB at ss_cold, and rose at most 1.66 dB above the higher level,
at ff_cold. But the whole bench's output common mode was 44.3 mV (ss_cold)
and 67.8 mV (ff_cold) from its final value 1.5 ns after the coarse changes,
against 30 mV, and its change from code 0 of state 0 to code 17 of state 2
rose 13.04 dB at ff_cold (design runs of the changes and whole benches on
commit af1e738 with the switch changed, core extracted). The fast turn-off sends the
tap-side devices' channel charge through the sum-side devices, still on,
into the summing nodes within about 0.15 ns, a common-mode kick at the
gates; and on the changes into state 0 the outgoing path's sum-side device
and shunt load the summing node while path 0 makes from the pin, which took
the pins 1.9 to 3.9 dB down.

Fix: none; the trial was not kept (entry 43).

43 Shunt held off by the tap-side gate
--------------------------------------

A second trial kept the 2 kohm feeds alone and turned each shunt on from a
NOR of the select and the path's tap-side series gate, so the shunt waits
until that gate has fallen through its feed. The pins then held within
1.49 dB at tt, 2.21 dB at ff_cold and 1.02 dB at ss_cold, the output settled
within 0.76 dB at ss_cold, and the whole bench's common mode met its row
(24.1 mV at ss_cold, 13.9 mV at ff_cold); but the output rose 6.67 dB above
the higher level at tt and 8.15 dB at ff_cold on the changes bench, and
20.12 dB at ff_cold on the whole bench's change from code 0 of state 0 to
code 17 of state 2 (design runs on commit af1e738 with the switch changed,
core extracted).
With the shunt on only after both series devices of the outgoing path are
off, nothing loads the summing node after a break, the gate resonator keeps
the outgoing state's signal, and the fine raise lands on it.

Fix: none; the switches are those of commit a16f2a3. Entries 27 and 42 to
43 together show that the early shunt, through the outgoing sum-side device,
is what empties the gate resonator and holds the overshoot, while the same
path loads the pin when path 0 makes. A switch that empties the resonator
without the taps, for example a short differential pulse across the summing
nodes before the make, with its channel charge balanced between the sides,
is not built.
