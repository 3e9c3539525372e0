# jewelstep_pga

jewelstep_pga is a dB-linear programmable-gain driver for the transmit chain of a GSM1800 and UMTS handset radio in IHP SG13G2. It drives the on-chip power amplifier (100 ohm differential in parallel with 200 fF) from 1.6 to 2.4 GHz, and its gain spans 52.5 dB in 36 levels of 1.5 dB, from -40.5 dB to +12 dB nominal. Eighteen codes step the gain over 25.5 dB, and three coarse states move that range down in steps of 13.5 dB. The supply is 1.08 to 1.32 V and the temperature -40 to 85 C.

The gain is set by how many of eighteen always-biased pseudo-differential cascode transconductor cells steer their signal into the load. A disabled cell opens crossed cascodes that split each half's current equally between both outputs, so its signal cancels while the DC current and the input capacitance stay the same on every code. Code k enables cells 0 to k, and the finger counts of the cells (pga/fingers.py) include the loading of the disabled cells. The cascodes are 0.2 um long, which lowers that loading and its spread over the corners, and the counts are solved for the disabled finger's conductance that centres the junctions between coarse states over the corners. The array has 740 unit fingers a side at about 18 uA each, and a 6.8 nH coil across the gates resonates their capacitance and that of the tap switches near 2 GHz. The coil's centre tap is decoupled by 40 pF, which holds the gates' common mode when a coarse change injects the tap switches' channel charge. In each cell a pair of cross-coupled NOR gates drives the cascode gates, so that on every code change the cascode that turns on conducts before the one that turns off lets go.

The array's current comes from a cascoded constant-gm loop of nine against 144 of its own unit fingers, which holds a unit finger's transconductance near a constant over rppd rather than its current, so the gain holds at the slow, cold corner. An always-on sink of 0.4 uA starts the loop, which then has no off state. A servo sets vcas so that a replica of the cell's input device keeps its drain at a reference that tracks its saturation voltage, one loop finger's current through rppd.

The termination at the pins is the coarse attenuator. Each half is a ladder of rppd, 53.5 ohm at tt (an operating point of the ladder alone, schematic), from the pin to a centre tap on vss, with taps at 0 dB, -13.5 dB and -27 dB, and a T switch a side (series, shunt, series) feeds each tap to the coupling capacitor. One path a side is on in every state, so no switch is placed in series with the 100 ohm line, and the termination and the switch capacitance on the gate node are the same in every state. The decoder registers a 2-bit coarse word att[1:0] on the same edge as the gain word, and state n selects the tap at -13.5 n dB. States 0 and 1 are used from code 9 up and state 2 on every code, so each junction between states is taken from code 17 of one state to code 9 of the state above, where the fine steps are most accurate. The gain map is in doc/datasheet.rst, section 3.

In the decoder every enable and tap select is its register ANDed with the same register through one kit delay cell, so an output that turns a cell or a tap path off leaves at once and one that turns it on follows one delay cell later, and a change lowers the gain before it raises it. The tap switches themselves are not yet glitch-safe. A path's shunt turns on about 0.3 ns after its select falls while its series gates discharge through their 2 kohm feeds, so for about 1 ns the outgoing path shorts its tap, and the input network's gate resonator holds its signal after a path breaks, so a change whose coarse part lowers the gain while its fine part raises it overshoots. Switches that break before they make were built and measured, but they moved the output common mode and the amplitude of the changes into state 0 at the slow corners beyond their rows, so they did not land (doc/failures.rst, entries 27 to 33, and signoff/pending).

The transconductor array is the drawn core. scripts/draw_gm_array.py places two copies of every cell point-symmetric about the array centre, with each copy's halves stacked about its gate drivers, and every RF bench simulates its extraction.

## 1 Block diagram

```
           input_net                                             gm_array
         +-----------------------------------------------+ gp,gn +------------------------+ outp,outn
 inp,inn-+-> rppd ladder, 2 x 53.5 ohm, centre tap to vss|------>| 36 x gm_cell + drivers |----+------> to PA
         |   taps at 0, -13.5 and -27 dB                 |       +------------------------+    |
         |   T switches a side, one on -> cap_cmim 15 pF |            ^ vcas      ^ en[17:0]   +- load: PMOS sources, R + L
         |   6.8 nH coil, centre tap on 40 pF, 10 kohm   |            |           |            |  peaking, R-C stabiliser
         +-----------------------------------------------+            |           |            +- cmfb: sense R, divider,
               ^ vgn                       ^ tap[2:0]                 |           |               PMOS-pair error amp -> vpg
               |                           |                          |    +--------------+
          +--------+                       +--------------------------)----| gain_decoder |<- clk, rst_n, gain[4:0],
          |  bias  |--------------------------------------------------+    +--------------+   att[1:0] (vddd)
          +--------+ vcm, nb
```

The blocks are listed in the table below, one hand-written SPICE subcircuit a file under cells/.

| Block | Contents |
|---|---|
| input_net | tapped rppd termination at the pins (42.10, 8.96 and 2.40 ohm a side at tt, 53.5 ohm in all, from an operating point of the ladder alone on its schematic; centre tap on vss), three T switches a side with their local drivers (tap_paths, tap_switch), 15 pF coupling with the bottom plates on the summing nodes, 6.8 nH gate resonator with its centre tap on 40 pF, 10 kohm gate bias |
| gm_array | eighteen cells of two gm_cell copies each, generated by pga/fingers.py; drawn and extracted |
| gm_cell | one drawn copy: input pair, always-on, switched and crossed cascodes 0.2 um long, drivers on vcas fed by a make-before-break NOR pair |
| load | PMOS sources, 6.4 nH peaking branch, R-C stabiliser |
| peaking_inductor | lumped inductor with a Q of 8 at 2 GHz and the substrate capacitance of a drawn winding, outside the drawn core |
| cmfb | rppd sense and dividers, PMOS-input error amplifier |
| bias | 1 um reference for nb and the loop's cascodes; constant-gm loop on unit fingers that sets the array current through a replica for vgn; vcas servo on the replica's drain (cascode_bias); vcm |
| gain_decoder | rtl/gain_decoder.sv, the clamped gain word as en[17:0] and the clamped coarse word as the one-hot tap[2:0] from 21 flip-flops, each output through a delay cell, an AND gate and a buffer so that it rises one delay cell after it would fall, synthesised by Yosys to sg13g2 cells |

## 2 Results

The figures are those of `signoff run signoff/pga.toml` and `signoff run signoff/gm_array.toml` in CI (`.ci/run`, which calls `make test`, on a clean clone of commit a64fad2 with ../shared beside it), with the transconductor array drawn and extracted and every other block on its schematic with estimated wire loads. The rows marked "model" come from the behavioural model (pga/model.py), whose parameters the model bench takes from block simulations with the core extracted at each corner.

The table gives each row at tt and at its worst corner or sample. "Extracted core" means the drawn array's joined extraction (pga/merge.py) with every other block on its schematic. The locked rows are measured in coarse state 0, and the coarse states have rows of the project's own, on the ladder bench (input_net driving the array at code 17) and on pga_core at codes 9 and 17 in states 1 and 2. Rows marked unmet stand in signoff/pending.

| Row | Limit | tt | Worst | Netlist |
|---|---|---|---|---|
| Peak gain, code 17, 1.6 to 2.4 GHz | at least 10 dB | 11.38 dB | 10.08 dB at ss_hot | extracted core |
| Steps at 2 GHz | 1.0 to 2.0 dB | 1.35 to 1.60 dB | 1.34 dB at ss_cold, 1.60 dB at ss_hot | extracted core |
| Steps in the 20-sample mismatch run | 1.0 to 2.0 dB | | 1.27 to 1.66 dB | extracted core |
| S11, every code, in band | at most -10 dB | -11.92 dB | -11.33 dB at ff_cold | extracted core |
| Rollet K, 0.1 to 10 GHz | above 1 | 8.77 | 8.46 at ff_cold | extracted core |
| abs(Delta), 0.1 to 10 GHz | below 1 | 0.794 | 0.807 at ff_cold | extracted core |
| Phase step at 2 GHz (stretch) | at most 5 deg | 0.82 deg | 0.98 deg at ss_hot | extracted core |
| Output P1dB, code 17 | at least -3 dBm | +3.30 dBm | +1.33 dBm at ss_hot | extracted core |
| Noise figure, code 17, source at 290 K (stretch) | at most 8 dB | 5.94 dB | 6.71 dB at ss_hot | extracted core |
| Amplitude error, whole circuit in transient | at most 1 dB | 0.14 dB | 0.69 dB at ss_cold | extracted core |
| Supply current | at most 30 mA | 28.60 mA | | extracted core |
| Common-mode loop phase margin | at least 45 deg | 80.0 deg | 78.5 deg at ff_cold | extracted core |
| Start-up current ratio, both references | 0.95 to 1.05 | | 1.000 | schematic |
| Disabled-cell leak, 28-finger gm_cell (own row) | at most 0.005 | | 3.8e-6 at ss_hot | schematic |
| Disabled-cell leak in the mismatch run (own row) | at most 0.05 | | 0.014 | schematic |
| Unit gm times the loop's rppd (own row) | 0.172 to 0.200 | 0.1876 | 0.1773 at ss_cold | schematic |
| Loop current in the mismatch run (own row) | 138 to 187 uA | | 157.1 to 172.1 uA | schematic |
| Loop current 180 ns after a 30 uA kick (own row) | within 1 % | | 2.4e-6 at ss_cold | schematic |
| Replica input device's Vds above Vdsat (own row) | at least 50 mV | 73.9 mV | 56.6 mV at ss_cold | schematic |
| Enabled cell's input device Vds above Vdsat, own bias (own row) | at least 50 mV | 76.8 mV | 53.1 mV at ss_cold | schematic |
| vcas servo phase margin (own row) | at least 45 deg | 75.0 deg | 70.2 deg at ff_cold | schematic |
| vcas pass device Vds above Vdsat (own row, unmet) | at least 0 mV | 167.4 mV | -2.2 mV at ss_hot | schematic |
| Output common mode 1.5 ns after a code or coarse change (own row) | at most 30 mV | 20.4 mV | 22.3 mV at ss_hot | extracted core |
| Tap gain to the gates less 13.5 n dB at 2 GHz (own row) | at most 0.15 dB | 0.019 dB | 0.065 dB at ss_cold | extracted core |
| Spread of each tap's deviation, 1.6 to 2.4 GHz (own row) | at most 0.2 dB | 0.047 dB | 0.082 dB at ss_cold | extracted core |
| Isolation of an off tap path at 2.4 GHz (own row) | at least 60 dB | 79.40 dB | 77.00 dB at ss_hot | schematic |
| Tap switch capacitance on a summing node, every state (own row) | at most 500 fF | 377 fF | 394 fF at ss_hot | schematic |
| Coarse tap, codes 9 and 17 of states 1 and 2 against state 0, less 13.5 n dB (own row) | at most 0.15 dB | 0.018 dB | 0.065 dB at ss_cold | extracted core |
| Coarse tap in the 20-sample mismatch run (own row) | at most 0.2 dB | | 0.018 to 0.066 dB | extracted core |
| Junction steps at 2 GHz, code 17 of state n to code 9 of state n - 1 (own rows) | 1.0 to 2.0 dB, and 1.3 to 1.7 dB | 1.33 to 1.35 dB | 1.32 dB at ss_hot, 1.63 dB at ss_cold | extracted core |
| Junction steps in the 20-sample mismatch run at tt (own rows) | 1.0 to 2.0 dB | | 1.16 to 1.48 dB | extracted core |
| Junction steps in the 20-sample mismatch run at ss_cold (own rows, junction bench) | 1.0 to 2.0 dB | | 1.44 to 1.76 dB | extracted core |
| Span from code 9 to code 17 at 2 GHz, every state (own rows, unmet) | 11.85 to 12.15 dB | 12.17 dB | 11.91 dB at ss_cold, 12.21 dB at ss_hot | extracted core |
| Tap error of a state less that of the state above (own row) | at most 0.05 dB | 0.021 dB | 0.039 dB at ss_cold | extracted core |
| S11, codes 9 and 17 in states 1 and 2, in band (own row) | at most -10 dB | -21.92 dB | -19.28 dB at ss_hot | extracted core |
| Rollet K, codes 9 and 17 in states 1 and 2, 0.1 to 10 GHz (own row) | above 1 | 265 | 265 at tt | extracted core |
| abs(Delta), codes 9 and 17 in states 1 and 2, 0.1 to 10 GHz (own row) | below 1 | 0.278 | 0.310 at ss_hot | extracted core |
| Phase step at each junction, 2 GHz (own row, stretch) | at most 5 deg | 5.76 deg | 6.93 deg at ss_hot | extracted core |
| Output above the higher level through a change, changes bench (own row, unmet) | at most 1 dB | 0.26 dB | 1.84 dB at ss_cold | extracted core |
| Pins' envelope from its steady value through a change, changes bench (own row, unmet) | at most 1 dB | 9.52 dB | 10.84 dB at ff_cold | extracted core |
| Output from its final level 2 ns after a change, changes bench (own row, unmet) | at most 0.5 dB | 0.50 dB | 4.35 dB at ss_cold | extracted core |
| Deepest dip below the lower level, changes bench (own row, stretch) | no limit | 14.39 dB | 16.59 dB at ss_cold | extracted core |
| Output above the higher level through the whole bench's coarse changes (own row, unmet) | at most 1 dB | 9.15 dB | 9.15 dB at tt | extracted core |
| Pins' envelope through the whole bench's coarse changes (own row, unmet) | at most 1 dB | 9.54 dB | 10.96 dB at ff_cold | extracted core |
| Output from its final level 2 ns after the whole bench's coarse changes (own row, unmet) | at most 0.5 dB | 0.42 dB | 4.21 dB at ss_cold | extracted core |
| Deepest dip through the whole bench's coarse changes (own row, stretch) | no limit | 12.95 dB | 13.07 dB at ss_hot | extracted core |
| Model gain less the transistors' at 2 GHz, 18 codes | at most 0.3 dB | 0.080 dB | 0.115 dB at ss_hot | model against extracted core |
| OIP3, code 17, 2 GHz, tones 1 MHz apart | at least 6 dBm | 15.43 dBm | 12.99 dBm at ss_hot | model |
| ACPR at 5 MHz, QPSK 3.84 Msym/s at -9 dBm (stretch, recorded) | no limit | -63.35 dBc | -58.23 dBc at ss_hot | model |
| Model P1dB less the compression transient's (own row, compression bench) | -1 to +1 dB | +0.07 dB | +0.39 dB at ss_cold | model against extracted core |
| Model gain less the transistors' at 2 GHz, codes 9 and 17 in states 1 and 2 (own row) | at most 0.3 dB | 0.064 dB | 0.091 dB at ss_hot | model against extracted core |
| Decoder testbench failures | 0 | 0 | | RTL |
| Unknown enables and tap selects through reset and release | 0 | 0 | | RTL and Yosys netlist |
| Detailed-route violations of the decoder | 0 | 0 | | routed decoder |
| Decoder outputs that keep their delay cell, AND gate and buffer (own row) | 21 | 21 | | routed decoder |
| Decoder setup slack, 5 % derate, 3.5 ns output delay | at least 0 ns | | 0.172 ns at slow, 0.942 ns at fast | routed decoder |
| Decoder hold slack, 5 % derate | at least 0 ns | | 0.841 ns at slow, 0.935 ns at fast | routed decoder |

The output impedance of the stage without the PA at 2 GHz and code 17 is 247 + j17 ohm at tt and 234 - j13 ohm at ss_hot (sparam bench of the sign-off run above, extracted core). The drawn core is 214.5 um by 111.6 um (23,942 um2) with 5,992 fF of extracted wiring capacitance over all its nets, and passes DRC and LVS with 864 devices (`signoff run signoff/gm_array.toml` in the same CI run). doc/gm_array.png shows it (`make layout-picture`). The array's bench takes its gate, cascode and output bias from the bias block in the same deck, and because the bias block is not drawn, signoff holds the array_gm row on the schematic: 126.1 mS of transconductance at code 17 at tt, 109.3 mS at ss_hot and 143.4 mS at ff_cold, against at least 85 mS.

Each block's shortest bench was also run at seven corner crossings outside CI (`make crossings`, doc/crossings.rst, runs on commit b80e5e0, core extracted in the RF benches). Those runs predate the coarse sub-range, the 0.2 um cascodes and the decoder's output stages, and were not made again on the present design. In them every figure with a row met it, with the lowest band minimum 11.28 dB at ss_bcs_hot, except the vcas pass device's Vds margin, which is also unmet at ss_hot. They did not cover the junction steps between coarse states, which fail their rows at some crossings at 85 C and stand in signoff/pending (junction_crossings).

The decoder registers the clamped gain and coarse words in 21 flip-flops, eighteen for the enables and three for the one-hot tap selects, and reset gives code 0 in state 2. Each output is its register ANDed with the same register through one sg13g2_dlygate4sd1_1 and driven onto its line by an sg13g2_buf_8, so a rising output follows the falling ones by one delay cell: 0.10 to 0.15 ns at tt, 0.17 to 0.25 ns at ss_cold and 0.07 to 0.10 ns at ff_cold, and every output settles within 0.95 ns of the clock edge at ss_cold (decoder_order design bench on commit 7ec6fd1, the Yosys netlist on the kit's transistors with 150 fF on every output). The testbench checks all 128 words of {att, gain} in ascending, descending and fixed-seed random order, both clamps, an asynchronous reset in the middle of a sequence, and the order on every word that can be reached by a change whose fine and coarse parts move in opposite directions, in both directions, with a nominal 0.2 ns model of the delay cell that the testbench supplies. The reset test runs on the RTL and on the Yosys netlist with the kit's cell models. On the RTL, gain and clk stay unknown until after the release of rst_n. On the netlist, gain and att become known at 10 ns, inside the reset, and clk only after the release: the kit's flip-flop model turns a change of D under an unknown clock into an unknown state, which a real edge-triggered cell never does, so that run does not check an unknown word through reset. The flow starts from the same Yosys netlist that the SPICE benches simulate and keeps every delay cell, AND gate and buffer untouched from synthesis on. Each corner is timed alone on its own Liberty (slow 1.08 V 125 C, fast 1.32 V -40 C), with the one set of parasitics that the flow extracts after routing. Every output gets 150 fF and an output delay of 3.5 ns of the 5 ns clock, which holds the enables and tap selects to the 1.5 ns after the clock edge that the architecture (jewelstep_pga architecture, section 6, Gain decoder and timing) allows. A planted fault that clamps on the top bit of the gain word (tests/faults/clamp_on_top_bit.patch) gives 71 testbench failures in the sign-off run.

The decoder draws 339.7 uA from vddd at tt in the whole bench, whose clock runs at 5 ns with a new gain word on every edge and a new coarse word on five of them (sign-off run). With the output stages it draws 144.2 uA with the clock running and a new pair of words on every fourth edge, and 94.5 uA with one clock pulse for each pair and the clock stopped in between (decoder_idd design bench at tt on commit 7ec6fd1, Yosys netlist on the kit's transistors driving pga_core, core extracted).

The model's P1dB at code 17 lies within 0.4 dB of the compression transient's at every corner. The model bench gives the model's own figures and its gain agreement from the transistor reference and block decks alone, and the compression bench runs the compression transient beside the model's block decks for the P1dB agreement, so the planted fault of the output coil in picohenry (tests/faults/peaking_coil_in_picohenry.patch) reruns only the short model bench and is caught on the model's OIP3, -5.85 to -10.36 dBm over the corners against at least 6 dBm (sign-off run). A model of the array's input transfer curve alone, without the output curves, read 4.86 dBm against 1.54 dBm at ss_cold (a design deck of the model bench, core extracted, not kept). The model holds the output common mode at its operating point, so it is not meant for a circuit whose PMOS sources sit at the edge of saturation (doc/failures.rst, entry 11). `make model-records` writes a power sweep of every code and a long ACPR spectrum into doc/model_records.rst; the records there were made before the 0.2 um cascodes and were not made again.

Sixteen items stand in signoff/pending with their reasons, and CI prints that list. Gain changes are not glitch-safe: the tap switches of the coarse sub-range short the outgoing tap for about 1 ns, so the pins' envelope falls by up to 10.96 dB through a coarse change, the changes into state 0 settle slowly at ss_cold (4.35 dB from the final level 2 ns after the edge), and the whole bench's change from code 0 of state 0 to code 17 of state 2 rises 9.15 dB above both levels, because the gate resonator keeps its signal after the outgoing path breaks for longer than the decoder's one delay cell holds the fine raise back. Break-before-make switches held the pins within 0.91 dB but failed the function row at ss_cold and the output common mode after a change, so they did not land (doc/failures.rst, entries 27 to 36), and two later trials that break the tap side before the shunt held the pins within 1.0 to 3.9 dB but took the output common mode or the overshoot beyond their rows (entries 42 and 43, design runs). The span from code 9 to code 17 spreads 0.30 dB over the corners, so it misses the top of its 12.0 +- 0.15 dB window at ss_hot and tt, while every junction step meets 1.3 to 1.7 dB at the four sign-off corners, and fails below 1.0 dB at some hot crossings (signoff/pending). The tap difference between adjacent states is at most 0.039 dB. vcas is 18.8 mV from its final value 1.5 ns after a change of the words at tt, and 26.0 mV at ff_cold, against 2 mV; three buffers were tried and the cause lies in the array's drivers (entries 5, 7 and 12). The vcas pass device keeps -2.2 mV of Vds above its saturation voltage at ss_hot, out of reach with a PMOS pass device from vdd after three attempts (entry 16). The array's cascode keeps 15.5 mV at tt and -64.1 mV at ss_hot of the 50 mV that the architecture budgets under a 0.18 V output swing (bias_op, schematic), while the P1dB row holds at every corner. The array_gm row of the gm_array configuration is held on the schematic until the bias block is drawn. Peak gain in state 0 is 10.08 dB at ss_hot against the 10.5 dB budget of the architecture, though above the 10 dB row; the through loss of the state-0 path has no row; the phase step at a junction is 4.86 to 6.93 deg against 5 deg, printed by its stretch row, after three recorded trials (doc/failures.rst, entry 41); and a source with a DC level takes peak gain at ss_hot below the 10 dB row, so the source must sit at 0 V DC or be coupled through a series capacitor, and no bench holds the RF rows at a DC level.

## 3 Use

The sign-off command `signoff` is a tool that this project needs and does not contain: it runs the benches at every corner and in the mismatch run and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Build the views and run the whole circuit at typical conditions:

    make tt

Build everything from source and run the tests and the sign-off of every configuration (this is what CI runs):

    make test

Other targets build the drawn core (`make layout`, the GDS and its joined extraction in build/), its picture (`make layout-picture`), the crossing runs outside CI (`make crossings`, which writes doc/crossings.rst) and the whole core's start from a supply of zero at every corner (`make ramp`, which writes doc/ramp.rst).

The project's Python packages (requirements.txt) are installed by make into a virtual environment in build/venv, whose bin/ leads PATH in every recipe, because the distribution's python3 refuses a system-wide pip install. Debian's python3-venv must be installed.

The datasheet is doc/datasheet.rst. `make plots` and `make datasheet-table` draw its curves and write its table from a sign-off run (`RUN`, by default build/signoff/pga, made on commit `RUN_COMMIT`). `make datasheet-views` builds the views for integration in build/: a Touchstone file of every code at tt (`make touchstone`, which runs the sparam bench alone), the decoder's gate-level and routed netlists and the drawn core's GDS.

The decoder has targets of its own. `make logic-bench` runs the testbench and `make logic-reset` the reset test in Icarus. `make routed` takes the Yosys netlist through the kit's OpenROAD flow into build/flow, in about a minute on two cores, and `make logic-flow` prints its route violations and slack.

The project also needs ngspice 45, Yosys with read_slang, Icarus Verilog, OpenROAD with the OpenROAD flow scripts in FLOW_HOME, the IHP SG13G2 kit in PDK_ROOT, Python 3 with numpy, matplotlib, pytest and KLayout's Python module (requirements.txt, which make installs into build/venv), and GNU make.
