* ==============================================================================
* input_net.spice -- tapped termination, tap switches, coupling and gate bias
* ==============================================================================

.subckt input_net inp inn gp gn vgn tap0 tap1 tap2 vdd vss

* ------------------------------------------------------------------------------
* Tapped termination
* ------------------------------------------------------------------------------
* Each half runs from the pin to the centre tap, which is tied to vss so that
* every switch channel sits at 0 V DC. The taps sit at 0, -13.5 and -27 dB.
* The sizes were taken for 39.39 + 8.37 + 2.24 ohm, but the kit's rppd with
* its two contact heads gives 42.10 + 8.96 + 2.40 ohm at tt (an operating
* point of the ladder alone), 53.5 ohm a side in the same ratios. The on path
* loads the taps slightly, by 0.02 to 0.04 dB at tt (ladder bench).
xr1p inp  t1p vss rppd w=15.24u l=2.2u b=0    ; 42.10 ohm at tt, pin to tap 1
xr2p t1p  t2p vss rppd w=71.68u l=2.2u b=0    ; 8.96 ohm, tap 1 to tap 2
xr3p t2p  vss vss rppd w=267.1u l=2.2u b=0    ; 2.40 ohm, tap 2 to the centre tap
xr1n inn  t1n vss rppd w=15.24u l=2.2u b=0
xr2n t1n  t2n vss rppd w=71.68u l=2.2u b=0
xr3n t2n  vss vss rppd w=267.1u l=2.2u b=0

* Tap series resistors
* The lower taps see a much lower source resistance than the pin (10.1 and
* 2.4 ohm against 25.8 ohm at tt, an operating point of the ladder alone),
* which would load the resonant gate node less than state 0 and shift the
* gain and flatness of the lower states. A series resistor brings each back
* to about 26 ohm. Half of path 0's source resistance is the
* fixed 50 ohm source, while paths 1 and 2 see rppd almost alone, so their
* source resistance follows the rppd corner about twice as fast; each 1 ohm
* between two paths moves their gains apart by about 0.04 dB. The resistors
* are 1 um long, so the contact heads, which do not follow the sheet corner,
* carry a quarter of their value, and they are sized to the middle of the
* corners' spread rather than to tt. Tap 2 sits about 0.025 dB below tap 1,
* which keeps the junction from state 1 to state 2 above 1.3 dB at ss_hot,
* where the span from code 9 to code 17 is widest.
xs1p t1p  a1p vss rppd w=20.7u l=1u b=0       ; 15.9 ohm
xs2p t2p  a2p vss rppd w=13.85u l=1u b=0      ; 23.8 ohm
xs1n t1n  a1n vss rppd w=20.7u l=1u b=0
xs2n t2n  a2n vss rppd w=13.85u l=1u b=0

* ------------------------------------------------------------------------------
* T switches
* ------------------------------------------------------------------------------
* A T switch (series, shunt, series) feeds each tap to a summing node under
* the coupling capacitor. One path a side is on in every state, so the gate
* node carries the same switch capacitance whatever the state.
* Series devices of 250 um keep an on path near 6 ohm at ss_hot, and the
* shunt of 80 um holds the middle of an off path near 10 ohm, which keeps the
* pin's feedthrough into state 2 low. The series gates are fed through 2 kohm,
* so a gate follows its channel at 2 GHz and the on resistance does not swing
* with the signal.
xtap0 inp a1p a2p sump inn a1n a2n sumn tap0 tap1 tap2 vdd vss tap_paths

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------
* Metal5 bottom plate (second pin) on the summing node, where the on path's
* low source resistance swamps it
xccp gp sump cap_cmim w=100u l=100u           ; 15 pF, 0.4 dB lost to the gate capacitance
xccn gn sumn cap_cmim w=100u l=100u

* ------------------------------------------------------------------------------
* Gate resonator and bias
* ------------------------------------------------------------------------------
* The coil is centre-tapped, and the tap is decoupled to vss. That is a
* virtual ground for the signal, but it holds the gates' common mode when a
* coarse change injects the tap switches' channel charge into the summing
* nodes, which the coupling capacitors would otherwise pass to the gates. The
* halves are modelled uncoupled, each with its own winding capacitance.
xresp gp ctg vss peaking_inductor inductance=3.4n  ; 6.8 nH across the gates tunes out the array and the switches near 2 GHz
xresn ctg gn vss peaking_inductor inductance=3.4n
xctg  ctg vss cap_cmim w=163u l=163u             ; 40 pF, common mode only
xrbp vgn gp vss rppd w=0.5u l=20u b=0         ; 10 kohm, far above the source
xrbn vgn gn vss rppd w=0.5u l=20u b=0

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
xwirep inp  vss cparasitic c=60f              ; pin and ladder wiring
xwiren inn  vss cparasitic c=60f
xplatep sump vss cparasitic c=82f             ; bottom plate, 7.136 aF/um2 and 27.5 aF/um of edge
xplaten sumn vss cparasitic c=82f
xwiresp sump vss cparasitic c=40f             ; three paths joining under the capacitor
xwiresn sumn vss cparasitic c=40f

.ends input_net

* ==============================================================================
* tap_paths -- three T switches a side with their local drivers
* ==============================================================================

.subckt tap_paths a0p a1p a2p sump a0n a1n a2n sumn tap0 tap1 tap2 vdd vss
xpath0 a0p sump a0n sumn tap0 vdd vss tap_switch
xpath1 a1p sump a1n sumn tap1 vdd vss tap_switch
xpath2 a2p sump a2n sumn tap2 vdd vss tap_switch
.ends tap_paths

* ==============================================================================
* tap_switch -- one T switch a side and its local drivers
* ==============================================================================

.subckt tap_switch ap sump an sumn sel vdd vss

* Local drivers
* The select line crosses the core from the decoder, so each path buffers it
* beside its switches. shunt turns the shunts on when the path is off, and
* drive takes the series gates through their resistors.
xinvp shunt sel   vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2
xinvn shunt sel   vss vss sg13_lv_nmos w=2u  l=0.13u ng=2
xdrvp drive shunt vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4    ; charges 2 pF of series gates through 2 kohm
xdrvn drive shunt vss vss sg13_lv_nmos w=8u  l=0.13u ng=4

* Each series gate has its own feed. A gate shared by both series devices
* of a path would carry the tap's signal past the shunt of an off path. The
* feeds are 1 um wide, because at 0.5 um the kit's rppd model drove every
* operating point of the core into source stepping.
xrg1p drive g1p vss rppd w=1u l=8u b=0         ; 2 kohm gate feeds
xrg2p drive g2p vss rppd w=1u l=8u b=0
xrg1n drive g1n vss rppd w=1u l=8u b=0
xrg2n drive g2n vss rppd w=1u l=8u b=0

* positive side
xs1p ap   g1p   midp vss sg13_lv_nmos w=250u l=0.13u ng=25  ; 2.8 ohm at tt
xs2p midp g2p   sump vss sg13_lv_nmos w=250u l=0.13u ng=25
xshp midp shunt vss  vss sg13_lv_nmos w=80u  l=0.13u ng=8

* negative side
xs1n an   g1n   midn vss sg13_lv_nmos w=250u l=0.13u ng=25
xs2n midn g2n   sumn vss sg13_lv_nmos w=250u l=0.13u ng=25
xshn midn shunt vss  vss sg13_lv_nmos w=80u  l=0.13u ng=8

.ends tap_switch
