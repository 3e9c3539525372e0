.. ==============================================================================
.. datasheet.rst -- datasheet of the programmable-gain driver
.. ==============================================================================

jewelstep_pga
=============

1 Description
-------------

jewelstep_pga is a dB-linear programmable-gain driver for the transmit chain
of a GSM1800 and UMTS handset radio in IHP SG13G2, for 1.6 to 2.4 GHz. Its
gain spans 52.5 dB in 36 levels of 1.5 dB, from -40.5 dB to +12 dB nominal.
Eighteen gain codes step the gain in 1.5 dB steps over 25.5 dB, and three
coarse states move that range down in steps of 13.5 dB. The driver feeds the
on-chip power amplifier, whose input is 100 ohm differential in parallel with
200 fF. It runs from 1.08 to 1.32 V and from -40 to 85 C.

The gain is set by how many of eighteen pseudo-differential cascode
transconductor cells steer their signal into a shunt-peaked resistive load.
Every cell stays biased on every code. A disabled cell opens crossed cascodes
that split its current equally between both outputs, so its signal cancels
while the DC current and the input capacitance are the same on every code.

The input is terminated by a ladder of rppd, 2 x 53.5 ohm at tt (an operating
point of the ladder alone, schematic), with taps
at 0 dB, -13.5 dB and -27 dB, which is the coarse attenuator. A T switch a side
feeds the selected tap to the coupling capacitor, so no switch is placed in
series with the 100 ohm line and the termination is the same in every coarse
state. A 6.8 nH coil across the gates resonates the input capacitance, the
switches' included, near 2 GHz, and its centre tap is decoupled by 40 pF,
which holds the gates' common mode through a coarse change. A constant-gm loop holds the transconductance
of a unit finger near a constant over rppd, and common-mode feedback sets the
PMOS load sources. A registered decoder turns the 5-bit gain word into the
eighteen cell enables and the 2-bit coarse word into three tap selects.

The transconductor array is the drawn core. Two copies of every cell are placed
point-symmetric about the array centre, as shown below. The drawn array is
214.5 um by 111.6 um (`make layout`, drawn in the CI run of commit a64fad2).

.. image:: gm_array.png
   :width: 90 %

2 Pins
------

The pins of the top level (the subcircuit pga) are listed in the table below.

=============  =========  ======  ==============================================
Pin            Direction  Supply  Description
=============  =========  ======  ==============================================
inp, inn       input      vdd     RF input, differential, 2 x 53.5 ohm rppd
                                  (tt) from each pin to vss. The source must
                                  sit at 0 V DC or be coupled through a series
                                  capacitor.
outp, outn     output     vdd     RF output to the power amplifier, differential,
                                  common mode held by the output loop
clk            input      vddd    Decoder clock, gain word taken on the rising
                                  edge. The figures assume a clock edge of
                                  50 ps from 100 ohm. A slower clock, such as
                                  one sg13g2_buf_1, delays every gain change.
rst_n          input      vddd    Asynchronous reset, active low, sets code 0
                                  and coarse state 2
gain0..gain4   input      vddd    Gain word, gain0 is the least significant bit
att0, att1     input      vddd    Coarse word, att0 is the least significant bit
vdd            supply             Analog supply, 1.08 to 1.32 V
vddd           supply             Decoder supply, at the level of vdd
vss            ground             Ground of both supplies
=============  =========  ======  ==============================================

3 Gain control
--------------

Code k enables cells 0 to k, and each enabled cell raises the gain by 1.5 dB.
Gain words above 17 are clamped to code 17. The coarse word att selects the
coarse state, and state n feeds the gates from the tap at -13.5 n dB. Coarse
word 3 is clamped to state 2.

The decoder registers both words on the same rising edge of clk, in 21
flip-flops (eighteen enables and three one-hot tap selects). Each output is
its register ANDed with the same register through one kit delay cell, so an
output that falls leaves at once and one that rises follows about one delay
cell later (0.10 to 0.15 ns at tt and at most 0.25 ns at ss_cold, decoder_order
design bench on commit 7ec6fd1, the decoder on the kit's transistors). A change
therefore lowers the gain before it raises it, whichever of its fine and
coarse parts lowers. Every enable and tap select must settle within 1.5 ns of
the edge. With a slower clock the output reaches its new level later, and at
ss_cold the amplitude read 2 ns after the edge then fails the 1 dB row. No
sign-off run covers a slower clock.

A coarse change is not yet glitch-safe. For about 1 ns after the tap selects
change, the outgoing path shorts its tap, so the pins' envelope falls by up
to 10.96 dB, and a change whose coarse part lowers the gain while its fine
part raises it overshoots the higher of its two levels by up to 9.15 dB
(section 5, rows on the changes and whole benches, listed as unmet). A
transmitter that changes the coarse word should do so while its output is
muted or the power amplifier is off.

The gain map is given in the table below. States 0 and 1 are used from code 9
up and state 2 on every code, so every junction between two states falls
between code 17 of one state and code 9 of the state above, where the fine
steps are most accurate. The nominal gain of code k in state n is
12 - 13.5 n - 1.5 (17 - k) dB. Codes 0 to 8 of states 0 and 1 repeat nominal
levels of the state below and are not part of the map.

=====  ========  ===  ====  =====  ========  ===  ====
Level  Nominal   att  gain  Level  Nominal   att  gain
=====  ========  ===  ====  =====  ========  ===  ====
0      -40.5 dB  2    0     18     -13.5 dB  1    9
1      -39.0 dB  2    1     19     -12.0 dB  1    10
2      -37.5 dB  2    2     20     -10.5 dB  1    11
3      -36.0 dB  2    3     21     -9.0 dB   1    12
4      -34.5 dB  2    4     22     -7.5 dB   1    13
5      -33.0 dB  2    5     23     -6.0 dB   1    14
6      -31.5 dB  2    6     24     -4.5 dB   1    15
7      -30.0 dB  2    7     25     -3.0 dB   1    16
8      -28.5 dB  2    8     26     -1.5 dB   1    17
9      -27.0 dB  2    9     27     0.0 dB    0    9
10     -25.5 dB  2    10    28     +1.5 dB   0    10
11     -24.0 dB  2    11    29     +3.0 dB   0    11
12     -22.5 dB  2    12    30     +4.5 dB   0    12
13     -21.0 dB  2    13    31     +6.0 dB   0    13
14     -19.5 dB  2    14    32     +7.5 dB   0    14
15     -18.0 dB  2    15    33     +9.0 dB   0    15
16     -16.5 dB  2    16    34     +10.5 dB  0    16
17     -15.0 dB  2    17    35     +12.0 dB  0    17
=====  ========  ===  ====  =====  ========  ===  ====

The junction steps hold 1.3 to 1.7 dB at the corners of section 4 only. At
85 C they fall below 1.0 dB with fast transistors at 1.2 V or less, typical
transistors at 1.08 V, or slow transistors with best-case passives. This case
is listed as unmet, and no sign-off run covers it.

4 Operating conditions
----------------------

Every figure in this datasheet is given at the corners listed in the table
below. Passives name the rppd, MIM and HBT model corners together. The mismatch
run has 20 samples with fixed seeds at tt. The input is characterised with the
source at 0 V DC, and a source at a DC level fails the peak-gain row at
ss_hot, a case that no sign-off run covers.

=======  =======  ======  ===========  ========
Corner   Process  Supply  Temperature  Passives
=======  =======  ======  ===========  ========
tt       tt       1.20 V  27 C         typical
ss_hot   ss       1.08 V  85 C         wcs
ss_cold  ss       1.08 V  -40 C        wcs
ff_cold  ff       1.32 V  -40 C        bcs
=======  =======  ======  ===========  ========

5 Electrical characteristics
----------------------------

The electrical characteristics come from the sign-off run
(`signoff run signoff/pga.toml`, called by `make test`) of commit a64fad2 and
are given in the tables below. The whole-circuit rows read each code's
amplitude 2 to 5 ns after its clock edge.

.. include:: datasheet_table.rst

6 Typical curves
----------------

Every curve comes from the same sign-off run of commit a64fad2 and was drawn
by `make plots`. Each bench simulated the extracted core, which is the drawn
transconductor array's extraction with every other block on its schematic.
The shaded span marks the band from 1.6 to 2.4 GHz, and dashed red lines mark
the limits of the specification.

The gain of every code at tt is shown below against frequency (sparam bench,
extracted core).

.. image:: gain_sweep.png

The step error, each code's gain at 2 GHz less the gain of the code below and
less 1.5 dB, is shown below at every corner and for the 20 mismatch samples at
tt (sparam bench, extracted core).

.. image:: step_error.png

The input reflection of every code at tt is shown below on the left, with the
largest value over the codes drawn bold. On the right the least Rollet factor K
and the largest determinant abs(Delta) over the codes are shown at tt (sparam
bench, extracted core).

.. image:: match_stability.png

The output power at code 17 and 2 GHz against the input power at tt is shown
below with the 1 dB compression point marked (compression bench, extracted
core). Both powers are taken into 100 ohm differential.

.. image:: compression.png

The differential output of the whole circuit in transient at tt is shown below
while the decoder steps through six codes, 5 ns apart, with a 2 GHz tone at the
input (whole bench, pga with the decoder's gate-level netlist and the extracted
core). Each shaded window is where the amplitude is measured, and its label
gives the gap between that amplitude and the code's small-signal gain. The
coarse word moves through 0, 1, 0, 2, 3 and 0 on the same edges. Gain word 31
is clamped to code 17, and coarse word 3 to state 2.

.. image:: whole_transient.png

The model's gain at 2 GHz of each of the 36 levels of the gain map is shown
below against its nominal gain at every corner (model bench of the sign-off
run, extracted core). The vertical lines mark the two junctions between
coarse states.

.. image:: gain_map.png

7 Model
-------

The behavioural model (pga/model.py) gives the gain and phase of every code at
the carrier, the step error, third-order compression, OIP3, ACPR and the output
noise. At the output node the array, the load and the PA share one voltage, so
the gain of code k in coarse state n is

.. code-block:: text

   S21(n, k) = -2 Hg(n) Gm(k) / (Yarray(k) + Yload + Ypa)

with Hg(n) the input network's transfer into the gates through the tap of
state n and Gm(k) the enabled transconductance. Each cell carries its share of
the unit fingers of the array's transconductance and output admittance in its
own state, enabled or disabled, and the extracted wiring capacitance of the
output nets is added once, so code 0 carries the loading of seventeen disabled
cells.

The model takes its parameters from block simulations that the model bench
(benches/model/) runs at each corner with the drawn core extracted, all held at
the operating point that its transistor reference (pga_core in .ac on every
code) reads at code 17. They are listed in the table below. The compression
bench runs the same block decks at the operating point of operating.sp beside
its own transient, and holds the model's P1dB to the transistors' there, so a
fault aimed at a figure of the model reruns only the model bench.

==============  ===============================================================
Deck            Simulates
==============  ===============================================================
reference.sp    pga_core with the PA on every code in state 0 and on codes 9
                and 17 in states 1 and 2, .ac from 1.6 to 2.4 GHz, and the
                operating point of code 17
input.sp        input_net into the array's gates, transfer in every coarse
                state and noise in state 0
array.sp        gm_array with every cell enabled and with every cell disabled:
                transconductance, output admittance, short-circuit noise, and
                DC current against differential gate and output voltage
load.sp         load and cmfb: output admittance, noise, and DC current against
                differential output voltage
operating.sp    pga_core at code 17, the operating point alone, on the
                compression bench
compression.sp  the compression bench's transient, for the transistors' P1dB
==============  ===============================================================

The large-signal part of each DC curve is an odd polynomial of order 11 with its
linear terms taken off, since the .ac admittances hold them. It enters the
output balance through its describing function at the carrier, and the balance
is solved for every sample of the signal's envelope. The model therefore has no
memory at the envelope's rates, so OIP3 does not depend on the tone spacing,
and it holds the output common mode at its operating point. The two-tone test
puts tones 1 MHz apart at -20 dBm each at the output of code 17. ACPR is taken
for a QPSK signal of 2,048 symbols at 3.84 Msym/s (seed 1800), shaped by a
root-raised cosine with a roll-off of 0.22, at a mean output power of -9 dBm,
the P1dB row's -3 dBm less 6 dB of back-off. Main and adjacent channels (5 MHz
away) are both taken through the same root-raised-cosine filter.

The model's gain less the transistors' at 2 GHz is shown below for every code
at every corner (model bench of the sign-off run named in section 5, core
extracted).

.. image:: model_gain.png

`make model-records` writes the records that take too long for sign-off into
doc/model_records.rst: a power sweep and OIP3 of every code, and a long ACPR
spectrum.

8 Decoder supply current
------------------------

The decoder draws its supply current from vddd only when its clock or its
words move, since its flip-flops and their output buffers are static CMOS. The table
below gives the vddd current at tt for three ways of driving
it, each averaged over its window.

==========================================  ==========  ========================
Clock and words                             vddd        Run
==========================================  ==========  ========================
Clock running at 5 ns, a new word on every  340.15 uA   whole bench of the
edge (the whole bench's sequence)                       sign-off run, 33 ns
Clock running at 5 ns, a new word on every  144.2 uA    decoder_idd design
fourth edge                                             bench, 120 ns
One clock pulse for each new word, clock    94.5 uA     decoder_idd design
held low in between, a word every 20 ns                 bench, 120 ns
==========================================  ==========  ========================

The whole bench is that of the sign-off run named in section 5 (pga with the
decoder's Yosys netlist on the kit's cell models and the extracted core). The
decoder_idd bench (benches/decoder_idd.sp, `signoff sim signoff/pga.toml
decoder_idd --corner tt` on commit 7ec6fd1) drives pga_core with the same
netlist and the core extracted, with the gain words 4, 17, 0, 31, 9 and 13 and
the coarse words 0, 1, 0, 2, 3 and 0 in each window. With the clock stopped the remaining current is that of one clock pulse,
the word's edges and the enables' loads at each change, so stopping the clock
between gain changes saves about 50 uA at tt against a clock that runs on with
a new word every fourth edge.

9 Views
-------

The views for integration are built from source by the make targets in the
table below and are not kept in the repository.

===================  ===============================================================
Target               Builds
===================  ===============================================================
``touchstone``       build/views/touchstone/jewelstep_pga_codeNN.s2p, one
                     Touchstone file a code, from the sparam bench at tt
                     (build/views/sparam_tt). ``SPARAM_RUN=RUN/spec/sparam/tt``
                     reads an existing run instead.
``decoder``          build/decoder/gain_decoder.v, the decoder's gate-level
                     netlist on sg13g2 standard cells, and its SPICE netlist
``routed``           build/flow/results/ihp-sg13g2/gain_decoder/base/6_final.v,
                     the decoder's routed netlist from the kit's OpenROAD flow,
                     with its database 6_final.odb and parasitics 6_final.spef
``layout``           build/layout/gm_array.gds, the drawn core, and its joined
                     extraction in build/pex/gm_array.spice
``datasheet-views``  All of the above
``plots``            The curves of section 6 in doc/, from ``RUN``
                     (default build/signoff/pga)
``datasheet-table``  doc/datasheet_table.rst from ``RUN``, naming ``RUN_COMMIT``
===================  ===============================================================

The Touchstone files hold S11, S21, S12 and S22 of pga_core as magnitude and
angle from 0.1 to 10 GHz (`# GHZ S MA R 100`). Both ports are differential and
referenced to 100 ohm. The power amplifier's 200 fF across the outputs is
inside port 2, so it must not be added again when the files are used.
