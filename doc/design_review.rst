.. ==============================================================================
.. design_review.rst -- faults found in the plan, and their coverage
.. ==============================================================================

Design review
=============

1 Plan review
-------------

The plan was reviewed before design by reviewers who had no part in it, from
the requirements and the plan alone, by hand arithmetic with assumed device
figures. Nine faults were found. The table gives each failing case, its
severity, the fix that the design carries, and the test or run of this
project that covers it. A fault covered by a part that is not built yet names
the row of signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 120 mS per side needs 0.5 to 0.8 pF of gate, against 0.2 pF in the
       budget; S11 reaches -10 dB near 0.67 pF behind the coupling capacitors.
     - high
     - Termination at the pins ahead of the coupling capacitors, 10 kohm of
       rppd from vgn to each gate, 1 um input fingers. The gm_cell bench
       measures 1.66 fF a finger, 0.69 pF a side (schematic, tt).
     - sparam input_match at every corner; gm_cell bench (cin_state1_ff).
   * - R2
     - 0.8 pF on each output and a few hundred ohm of PMOS output resistance
       leave no margin on peak gain when the R-L branch cannot peak.
     - high
     - The inductor resonates the output node near 2 GHz with about 2 ohm of
       rppd a side in series, and the split straight cascode keeps the drain
       capacitance down.
     - sparam peak_gain at every corner.
   * - R3
     - A disabled half loads the outputs through two cascodes on a shared
       source; the step from code 16 to 17 reaches 1.75 to 2.13 dB.
     - high
     - Finger counts solved for the measured loading of a disabled finger
       (pga/fingers.py, from the gm_cell bench at tt).
     - sparam step_min and step_max at every corner and in the mismatch run.
   * - R4
     - A model of input transfer, gm and one load impedance misses the output
       loading of seventeen disabled cells at code 0 (0.8 to 2.4 dB).
     - high
     - The model adds each cell's output admittance in its enabled or
       disabled state and the array's extracted wiring capacitance at every
       code, so code 0 carries seventeen disabled cells.
     - model_gain at every corner (model bench, core extracted); the model
       test of code 0 with a known output conductance.
   * - R5
     - Decoder flip-flops have no defined state in an operating point, so
       every code would read the same.
     - medium
     - Benches that start from an operating point use pga_core with kit
       buffers driven from bench levels, and the post scripts fail unless
       every enable is within 10 % of the rail of its code.
     - The enable check of sparam, compression, noise, cmfb_loop and the
       whole bench's references; the whole bench's code 31.
   * - R6
     - With one straight and one crossed cascode the source node moves with
       the code, the array current changes by up to 8 % and the output
       common mode jumps.
     - medium
     - Always-on, switched and crossed cascodes of one size, two on in either
       state.
     - cmfb_loop settling after both full-range jumps; whole bench
       vocm_settle figures.
   * - R7
     - The 17 to 0 jump charges about 1 pC of cascode gate from vcas, which
       droops by 30 mV.
     - medium
     - Buffered vcas with 48 pF of cap_cmim, one net for cascodes and
       drivers.
     - whole bench vcas_settle figures. The 2 mV target is missed
       (signoff/pending, vcas_settling); three buffers were tried (Design
       failures, entries 5, 7 and 12) and the cause lies in the array's
       drivers.
   * - R8
     - At ss_cold an NMOS error-amplifier pair has no room for its tail and
       a PMOS pair would need 1.25 V.
     - high
     - Sensed level and vcm scaled by the same rppd ratio of about 0.55 into
       a PMOS pair.
     - cmfb_loop phase margin at every corner; function at ss_cold.
   * - R9
     - The constant-gm current rises hot and eats the stack margin at the
       P1dB swing.
     - medium
     - Stack budgeted at 85 C with the reference current there.
     - compression p1db at ss_hot, and the ff_hot_low crossing in
       doc/crossings.rst.

2 Second review
---------------

Two further cases came from a second reading of the plan and the
specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - No.
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - C1
     - OIP3 on the model cannot see output distortion: at -3 dBm the outputs
       swing 0.16 V while the gates swing 45 mV, so the PMOS sources and
       cascodes distort first, and a model of the input transfer curve alone
       reads them as linear.
     - high
     - The model characterises the array's differential current against both
       its gate and its output voltage, on every cell enabled and on every
       cell disabled, and the load's against its output voltage, and uses
       both in its compression, two-tone and ACPR calculations. Its P1dB lies
       within 0.3 dB of the compression transient at every corner, where the
       input curve alone read 4.86 dBm against 1.54 dBm, 3.3 dB high, at
       ss_cold (a design deck of the model bench, core extracted).
     - The project row model_p1db_gap (at most 1 dB either way) at every
       corner, in the model bench.
   * - C2
     - Driver resistance unbalances the disabled cascode pair at 2 GHz: with
       the always-on gate on vcas and the crossed gate behind a PMOS, about
       wRC/2 of the signal fails to cancel.
     - medium
     - Both halves share each cascode gate net, which is a virtual ground for
       the differential signal, and the always-on net has a matched held-on
       driver. The gm_cell bench reads a leak ratio of 4.9e-6 (schematic, tt) with the
       always-on gates tied straight to vcas as in the case, and 2.2e-2 only
       when each half gets its own crossed gate net.
     - gm_cell disabled_leak row at every corner and the planted fault
       crossed_gate_per_half.

3 Review of the second cut
--------------------------

The plan for gain margin over corners was reviewed by one reviewer with no
part in it, from the specification, the plan and the first cut's netlists,
by hand arithmetic. Five faults were found. The table gives each with the
fix that the design carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - PMOS sources twice as long leave saturation before the 0.18 V upward
       peak at ss_hot, so P1dB falls below -3 dBm.
     - high
     - The sources stay at 0.3 um, now 1000 um wide, and the stack was
       checked at ss_hot at the final current.
     - compression p1db at every corner; the ff_hot_low crossing in
       doc/crossings.rst.
   * - S2
     - The coil's own loss caps the output impedance near 350 ohm, so a
       400 ohm target cannot be met.
     - medium
     - Series rppd cut to 1 ohm a side and the sources narrowed, aiming near
       300 ohm; the gain comes mainly from the input resonator.
     - sparam zout_real_ohm and zout_imag_ohm at every corner (code 17,
       2 GHz, the PA's 200 fF taken off), and peak_gain.
   * - S3
     - A gm reference follows rppd, so gm falls about 0.9 dB at the slow
       corners, and a "within 10 % of tt current" acceptance rejects a correct
       design.
     - high
     - A cascoded constant-gm loop of nine against 144 of the array's unit
       fingers, beside the 1 um reference and started by an always-on sink,
       sets the array's current through a four-finger replica
       (doc/failures.rst, entries 7 and 9). It is judged by unit gm times the
       loop's rppd, not by its current.
     - bias_op gm_r, row bias_gm_r at every corner; startup ibias_ratio (row
       startup) and kick_error (row bias_loop_kick) at every corner; sparam
       peak_gain at ss_hot and ss_cold.
   * - S4
     - A reference loop of single fingers spreads its current 15 % at one
       sigma, worth 0.8 dB and 4 mA.
     - high
     - The loop's devices are nine and 144 unit fingers at a ratio of
       sixteen, which puts about 160 mV across its rppd at tt (bias_op,
       schematic, commit 21a8f35).
     - bias_op loop_ua in the 20-sample run, row bias_loop_mismatch; sparam
       step rows in the 20-sample run.
   * - S5
     - Without an input resonator ss_hot ends near 9.5 dB.
     - high
     - A 10 nH Q-8 coil across the gates, 740 fingers a side.
     - sparam input_match, peak_gain, stability_k and stability_delta at
       every corner, and noise_figure.

4 Review of the drawn and extracted design
------------------------------------------

The design as signed off on commit bb7bb47 was reviewed by one reviewer who
read its netlists, benches and sign-off outputs and ran design decks on the
extracted array at tt, ss_hot and ss_cold. Five findings had no row. The table
gives each with the fix that the design now carries and the row or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - On an enable the crossed cascode turns off about 1 ns before the
       switched one turns on, so the output common mode is 58 to 70 mV from
       its final value 1.5 ns after a full-range jump at the slow corners.
     - high
     - Cross-coupled NOR gates feed the cascode drivers in make-before-break
       order, and vcas is decoupled by 64 pF (doc/failures.rst, entry 14).
     - whole vocm_settle_max_mv, row vocm_settling at every corner.
   * - D2
     - The input devices keep 11 to 15 mV of Vds above Vdsat at ss_cold.
     - high
     - A servo holds the replica's input drain at a loop finger's current
       through rppd, which tracks Vdsat (entry 15).
     - bias_op vds_margin_mv (row vds_margin) and gm_cell
       vds_margin_state1_mv (row cell_vds_margin) at every corner; bias_op
       at the seven crossings in doc/crossings.rst.
   * - D3
     - The vcas buffer is a feedback amplifier with no stability row, and
       its pass device is in triode at ss_hot.
     - medium
     - The servo's loop is measured by Tian's method. Its pass device stays
       in triode at ss_hot, because vcas leaves about 0.11 V there (entry
       16).
     - vcas_loop phase_margin_deg, row vcas_loop_margin at every corner;
       bias_op pass_margin_mv, row vcas_pass_saturation, in signoff/pending.
   * - D4
     - The drawn array's row runs at fixed bias voltages that the circuit
       never has.
     - medium
     - The gm_array and gm_cell benches take vgn, vcas and vcm from the
       bias block in the same deck (entry 19).
     - gm_array_gm gm_ms, row array_gm of the drawn array's configuration,
       held on the bias block's schematic until that block is drawn
       (signoff/pending).
   * - D5
     - The lumped coils have no winding capacitance and never self-resonate
       below 10 GHz.
     - medium
     - Each coil carries the substrate capacitance of a drawn winding of the
       kit's inductor3 geometry, and both coils were retuned (entry 17).
     - sparam stability_k, stability_delta, input_match and peak_gain at
       every corner.

The smaller findings were mended as well. The bias and cmfb blocks carry
estimated wire loads, and the coupling capacitors' bottom plates sit on the
pins with their capacitance to the substrate. The noise bench gives the
standard noise figure with the source at 290 K (entry 18). The whole core is
ramped from a supply of zero at every corner by `make ramp`, outside CI
(doc/ramp.rst).

5 Review of the coarse sub-range
--------------------------------

The findings below come from the design review of the plan for the coarse
sub-range (jewelstep_pga architecture, section 11, Coarse gain sub-range;
jewelstep_pga design review, Modes and more drawn blocks), which worked from
the specification, the plan and the design as built, by hand arithmetic with
two device checks of sg13_lv_nmos at 0.13 um. Two findings concern the coarse
sub-range. The table gives each with the fix that the design carries and the
rows that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Series switches in two 12 dB sections break peak gain and S11. A
       2 ohm switch at ss_hot needs about 500 um and puts about 1.05 pF on
       each side, so two switched-T sections in the through state give S21
       of -2.5 dB and S11 of -4.5 dB at 2.4 GHz with 50 ohm ends. Even the
       best width loses 1.2 dB, which takes peak gain at ss_hot from
       11.03 dB to about 9.8 dB.
     - high
     - The termination itself is a tapped rppd ladder (sized for 39.39,
       8.37 and 2.24 ohm a side, which the kit's rppd with its contact heads
       gives as 42.10, 8.96 and 2.40 ohm at tt in an operating point of the
       ladder alone on its schematic; centre tap on vss), and a T switch a side
       (2 x 250 um in series, 80 um shunt) feeds the coupling capacitor
       from one tap. No switch is placed in series with the 100 ohm line,
       and the termination is the same in every state. The switches see the
       resonant gate node instead of 50 ohm, and their capacitance, equal in
       every state, is absorbed by the gate coil, retuned from 9.4 nH to
       6.8 nH.
     - sparam peak_gain and input_match in state 0 at every corner;
       coarse_match, coarse_stability_k and coarse_stability_delta in
       states 1 and 2; ladder_tap, ladder_flatness, ladder_isolation and
       switch_capacitance at every corner, and the planted fault
       ladder_segment_width on ladder_tap.
   * - M2
     - The junction step between coarse states does not fit
       1.5 +- 0.5 dB. It carries the coarse state's error and the summed
       error of the fine steps that it spans. With a 12.5 dB section and
       code 0 about 0.28 dB high, the step from code 0 of state 0 to code 7
       of state 1 is 2.28 dB.
     - medium
     - Taps at 13.5 dB, each held within 0.15 dB over the corners and
       0.2 dB in the mismatch run. States 0 and 1 are used from code 9 up
       and state 2 on every code, so every junction is taken from code 17
       of one state to code 9 of the state above, where the fine steps are
       most accurate. The range is 52.5 dB in 36 levels (jewelstep_pga
       datasheet, section 3, Gain control).
     - sparam junction_step_min and junction_step_max at every corner,
       junction_step_min_mismatch and junction_step_max_mismatch in the
       20-sample run; coarse_tap at every corner and coarse_tap_mismatch;
       junction_phase_step (stretch).

The alignment of the coarse and the fine word on one clock edge was not part
of the review. The whole bench changes both words on the same edges (coarse
words 0, 1, 0, 2, 3 and 0), and its amplitude row holds each window within
1 dB of that level's small-signal gain.

6 Review of the coarse sub-range as built
-----------------------------------------

The design with the coarse sub-range was reviewed from its netlists, benches,
pending list and the outputs of its sign-off run, with one junction deck on
the extracted core at tt. Five findings came back (jewelstep_pga design
review, Review of the coarse sub-range as built). Four of them are taken
here. The bench of the pin's DC path (G3) and the records (G5) are open and
stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A coarse change shorts the outgoing tap for about 1.2 ns, while its
       series gates discharge through 2 kohm after its shunt is on. The
       pin's envelope falls 9.4 to 10.8 dB on every change out of state 0,
       and the fine part of a change arrives first, so the output rises up
       to 7.8 dB above both levels.
     - high
     - A decoder whose outputs lower before they raise (N2 below). Tap
       switches that break before they make were built and measured, but
       broke the function row at ss_cold and the output common mode after
       a change (jewelstep_pga design failures, entries 27 to 36); two
       trials that break the tap side before the shunt held the pins within
       1.0 to 3.9 dB but moved the output common mode or the overshoot
       beyond their rows (entries 42 and 43). The switches of the coarse
       sub-range remain, and the envelope rows stand in signoff/pending.
     - changes bench: change_overshoot, change_pin_envelope,
       change_settling and change_dip (stretch) at every corner; whole
       bench: coarse_change_overshoot, coarse_change_pin_envelope,
       coarse_change_settling and coarse_change_dip (stretch).
   * - G2
     - The junction step moves from 1.31 dB (tt) to 1.73 dB (ss_cold), the
       20 samples at tt reach 1.07 dB, and no mismatch row runs at
       ss_cold, where 1.73 dB plus three sigma passes 2.0 dB.
     - high
     - Cascodes 0.2 um long, which cut a disabled finger's
       cross-conductance and its spread by about a sixth, and the finger
       counts solved for the conductance that centres the junction over
       the corners (9.5 uS). The tap series resistors are 1 um long, so
       their contact heads carry a quarter of their value, and are sized to
       the middle of the corners' spread, with tap 2 about 0.025 dB below
       tap 1 (design failures, entry 40). The span's window is not met and
       stands in signoff/pending.
     - sparam span_min, span_max, tap_difference, junction_window_min and
       junction_window_max at every corner; junction bench
       junction_step_min_mismatch_cold and junction_step_max_mismatch_cold
       in 20 samples at ss_cold.
   * - G3
     - Each pin reaches vss through the ladder, while the datasheet called
       the input AC-coupled.
     - medium
     - The pin table states the DC path and asks for 0 V DC or a series
       capacitor.
     - signoff/pending (pin_dc_level), with no bench yet.
   * - G4
     - No planted circuit fault moves a figure of the model, while the
       specification asks for one.
     - high
     - The model bench gives the model's own figures from the transistor
       reference and block decks alone, and the compression transient and
       the P1dB agreement run on the compression bench, beside the model's
       block decks. The output coil in picohenry is aimed at the model's OIP3 again.
     - [[fault]] peaking_coil_in_picohenry.patch on oip3.

7 Review of the glitch-safe changes
-----------------------------------

The plan for glitch-safe changes and centred junctions (jewelstep_pga
architecture, section 14) was reviewed by hand arithmetic before design
(jewelstep_pga design review, Review of section 14). The table gives each
finding with the fix as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Make before break bridges the ladder: between states 0 and 2 each
       pin sees 22.2 ohm and the pin's envelope falls 4.2 dB.
     - high
     - Break before make, each path sensing its own sum-side series gates
       and making only while the other two are idle, was built (commit
       518ece9, tap_timing design bench: a positive gap at every corner,
       the pin within 0.91 dB). It did not land (N2 and G1), so the fix is
       open.
     - change_pin_envelope and coarse_change_pin_envelope at every corner,
       unmet and listed in signoff/pending.
   * - N2
     - Lower before raise cannot be timed while a make is an RC edge
       through 2 kohm, and the decoder's setup slack (0.446 ns at slow)
       cannot give the 1.0 to 1.3 ns that the enables would need to lag.
     - high
     - In the decoder every output is its register ANDed with the same
       register through one sg13g2_dlygate4sd1_1, so every rising output
       follows the falling ones by one delay cell (0.10 to 0.25 ns). This
       replaces the registered direction bit of the plan, which would
       change on the same clock edge as the outputs that it steers and
       race them. One delay cell is not enough where the coarse part
       lowers the gain by 27 dB, because the gate resonator holds its
       signal after the break (design failures, entry 36), and the fast
       makes of the tap switches did not land, so the overshoot rows are
       unmet.
     - logic_bench (order on all 128 words), logic_order in the routed
       netlist, logic_setup_slow and the other slack rows; decoder_order
       design bench; change_overshoot and coarse_change_overshoot at every
       corner, unmet and listed in signoff/pending.
   * - N3
     - A decoupled centre tap leaves the switch channels at the source's
       DC level, which takes path 0 near cut-off.
     - medium
     - The centre tap stays on vss. The allowed DC level at the pins and a
       bench at that level are not built yet.
     - signoff/pending (pin_dc_level).
   * - N4
     - The coarse_tap row allows 0.15 dB for each tap, so the taps alone
       can move a junction by 0.3 dB, beyond the 1.3 to 1.7 dB window.
     - medium
     - The span centred and the tap difference between adjacent states
       held by rows of their own; the tap difference is met by the tap
       series resistors of design failures, entry 40, and the span's
       window is not (signoff/pending).
     - sparam span_min, span_max and tap_difference at every corner.
   * - N5
     - Two more windows on the whole bench would take it past 30 minutes
       a run at ss_cold under CI's load.
     - medium
     - The junctions and a mixed change have a deck of their own, pga with
       its decoder over 19 ns (changes bench); the whole bench keeps its
       six windows.
     - changes bench at every corner; whole bench run time in CI.
