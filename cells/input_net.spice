* ==============================================================================
* input_net.spice -- tapped termination, tap switches, coupling and gate bias
* ==============================================================================

.subckt input_net inp inn gp gn vgn tap0 tap1 tap2 vdd vss

* ------------------------------------------------------------------------------
* Tapped termination
* ------------------------------------------------------------------------------
* Each half runs from the pin to the centre tap, which is tied to vss so that
* every switch channel sits at 0 V DC. rppd with its contact heads gives
* 39.39 + 8.37 + 2.24 ohm, with the taps at 0, -13.5 and -27 dB. The on path
* loads the taps slightly, by 0.02 to 0.04 dB at tt (ladder bench).
xr1p inp  t1p vss rppd w=15.24u l=2.2u b=0    ; 39.39 ohm, pin to tap 1
xr2p t1p  t2p vss rppd w=71.68u l=2.2u b=0    ; 8.37 ohm, tap 1 to tap 2
xr3p t2p  vss vss rppd w=267.1u l=2.2u b=0    ; 2.24 ohm, tap 2 to the centre tap
xr1n inn  t1n vss rppd w=15.24u l=2.2u b=0
xr2n t1n  t2n vss rppd w=71.68u l=2.2u b=0
xr3n t2n  vss vss rppd w=267.1u l=2.2u b=0

* Tap series resistors
* The lower taps see a much lower source resistance than the pin (9 and 2 ohm
* against 25 ohm), which would load the resonant gate node less than state 0
* and shift the gain and flatness of the lower states. A series resistor
* brings each back to about 25 ohm.
xs1p t1p  a1p vss rppd w=38.6u l=2.2u b=0     ; 16 ohm
xs2p t2p  a2p vss rppd w=26.3u l=2.2u b=0     ; 23 ohm
xs1n t1n  a1n vss rppd w=38.6u l=2.2u b=0
xs2n t2n  a2n vss rppd w=26.3u l=2.2u b=0

* ------------------------------------------------------------------------------
* T switches
* ------------------------------------------------------------------------------
* A T switch (series, shunt, series) feeds each tap to a summing node under
* the coupling capacitor. One path a side is on in every state, so the gate
* node carries the same switch capacitance whatever the state.
* Series devices of 250 um keep an on path near 6 ohm at ss_hot, and the
* shunt of 80 um holds the middle of an off path near 10 ohm, which keeps the
* pin's feedthrough into state 2 low. The series gates are held through
* 5 kohm, so a gate follows its channel at 2 GHz and the on resistance does
* not swing with the signal.
* A change breaks the outgoing path before the incoming one makes, so the
* ladder alone terminates the pins in the gap. Two paths on at once would
* bridge the ladder.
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

* Each path reports whether its series gates are all below threshold (idle),
* and makes only while the other two are idle. One sense a path serves both
* sides, because the four series gates of a path share one driver chain and
* cross threshold together.
* Path 0 joins the pin itself, and a make into state 0 that takes the gates
* through threshold much faster than about 0.5 ns pulls the pin's envelope
* down by up to 1.7 dB while the gate resonator fills from the pin. Path 0 is
* therefore pre-charged weakly and made through its 5 kohm feeds. Paths 1
* and 2 sit behind the ladder and are charged fully by a long pulse. The
* feeds are alike in every path, because a path held through 2 kohm puts
* about 0.1 dB more loss on its tap than one held through 5 kohm.
xpath0 a0p sump a0n sumn tap0 idle0 idle1 idle2 vdd vss tap_switch charge=2u lag=0.13u
xpath1 a1p sump a1n sumn tap1 idle1 idle0 idle2 vdd vss tap_switch
xpath2 a2p sump a2n sumn tap2 idle2 idle0 idle1 vdd vss tap_switch
.ends tap_paths

* ==============================================================================
* tap_switch -- one T switch a side and its local drivers
* ==============================================================================

.subckt tap_switch ap sump an sumn sel idle other1 other2 vdd vss charge=8u lag=0.6u

* ------------------------------------------------------------------------------
* Break
* ------------------------------------------------------------------------------
* The select crosses the core from the decoder, so each path buffers it
* beside its switches. The discharge devices conduct from the select's fall
* until the shunts are on, and the gate feeds then hold the gates low. Held
* low through the feeds rather than the discharge devices, an off path's
* gates put about 80 fF less on the summing node.
xselp selb   sel  vdd vdd sg13_lv_pmos w=2u l=0.13u
xseln selb   sel  vss vss sg13_lv_nmos w=1u l=0.13u
xbufp selbuf selb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xbufn selbuf selb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

xdisap disa selbuf vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=2
xdisbp dis  shunt  disa vdd sg13_lv_pmos w=8u l=0.13u ng=2
xdisan dis  selbuf vss  vss sg13_lv_nmos w=2u l=0.13u
xdisbn dis  shunt  vss  vss sg13_lv_nmos w=2u l=0.13u
xdis1p g1p  dis    vss  vss sg13_lv_nmos w=10u l=0.13u ng=2    ; 525 fF of gate below threshold in about 0.1 ns at tt
xdis2p g2p  dis    vss  vss sg13_lv_nmos w=10u l=0.13u ng=2
xdis1n g1n  dis    vss  vss sg13_lv_nmos w=10u l=0.13u ng=2
xdis2n g2n  dis    vss  vss sg13_lv_nmos w=10u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Gate sense
* ------------------------------------------------------------------------------
* The sum-side gates of both sides are sensed. The tap-side gates have the
* same feed, discharge and pull-up devices, so they cross with them.
* idle is high while both are below 0.49 to 0.58 V, which is 0.02 to 0.19 V
* above the switch threshold over the corners. The make that idle permits
* takes longer than the rest of the fall.
xidpa ida  g2p vdd vdd sg13_lv_pmos w=4u l=0.13u
xidpb idle g2n ida vdd sg13_lv_pmos w=4u l=0.13u
xidna idle g2p vss vss sg13_lv_nmos w=2u l=0.13u
xidnb idle g2n vss vss sg13_lv_nmos w=2u l=0.13u
xbusyp busy idle vdd vdd sg13_lv_pmos w=2u l=0.13u
xbusyn busy idle vss vss sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* Shunts
* ------------------------------------------------------------------------------
* The shunts come on only once the path is idle, and go off with the select.
xshap shunta selbuf vdd    vdd sg13_lv_pmos w=8u l=0.13u ng=2
xshbp shunt  busy   shunta vdd sg13_lv_pmos w=8u l=0.13u ng=2
xshan shunt  selbuf vss    vss sg13_lv_nmos w=4u l=0.13u ng=2
xshbn shunt  busy   vss    vss sg13_lv_nmos w=4u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Make
* ------------------------------------------------------------------------------
* drive rises only while the other two paths are idle.
xmkpa make selbuf vdd vdd sg13_lv_pmos w=2u l=0.13u
xmkpb make other1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmkpc make other2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmkna make selbuf mka vss sg13_lv_nmos w=10u l=0.13u ng=2
xmknb mka  other1 mkb vss sg13_lv_nmos w=10u l=0.13u ng=2
xmknc mkb  other2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xdrvp drive make vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4    ; holds 2 pF of series gates through the feeds
xdrvn drive make vss vss sg13_lv_nmos w=8u  l=0.13u ng=4

* A pulse from drive charges the series gates, and the feeds then hold them
* alone, because a steady low-impedance pull-up would stop the gates
* following their channels. lag sets the pulse's length and charge its
* strength.
xd1p delay1 drive  vdd vdd sg13_lv_pmos w=1u l={lag}
xd1n delay1 drive  vss vss sg13_lv_nmos w=0.5u l={lag}
xd2p delay2 delay1 vdd vdd sg13_lv_pmos w=1u l={lag}
xd2n delay2 delay1 vss vss sg13_lv_nmos w=0.5u l={lag}
xd3p delay3 delay2 vdd vdd sg13_lv_pmos w=1u l={lag}
xd3n delay3 delay2 vss vss sg13_lv_nmos w=0.5u l={lag}
xpupa pulse drive  vdd vdd sg13_lv_pmos w=2u l=0.13u
xpupb pulse delay3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpuna pulse drive  pua vss sg13_lv_nmos w=4u l=0.13u ng=2
xpunb pua   delay3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xup1p g1p pulse vdd vdd sg13_lv_pmos w={charge} l=0.13u ng=2
xup2p g2p pulse vdd vdd sg13_lv_pmos w={charge} l=0.13u ng=2
xup1n g1n pulse vdd vdd sg13_lv_pmos w={charge} l=0.13u ng=2
xup2n g2n pulse vdd vdd sg13_lv_pmos w={charge} l=0.13u ng=2

* Each series gate has its own feed. A gate shared by both series devices
* of a path would carry the tap's signal past the shunt of an off path. The
* feeds are 1 um wide, because at 0.5 um the kit's rppd model drove every
* operating point of the core into source stepping.
xrg1p drive g1p vss rppd w=1u l=20u b=0      ; 5 kohm gate feeds
xrg2p drive g2p vss rppd w=1u l=20u b=0
xrg1n drive g1n vss rppd w=1u l=20u b=0
xrg2n drive g2n vss rppd w=1u l=20u b=0

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* positive side
xs1p ap   g1p   midp vss sg13_lv_nmos w=250u l=0.13u ng=25  ; 2.8 ohm at tt
xs2p midp g2p   sump vss sg13_lv_nmos w=250u l=0.13u ng=25
xshp midp shunt vss  vss sg13_lv_nmos w=80u  l=0.13u ng=8

* negative side
xs1n an   g1n   midn vss sg13_lv_nmos w=250u l=0.13u ng=25
xs2n midn g2n   sumn vss sg13_lv_nmos w=250u l=0.13u ng=25
xshn midn shunt vss  vss sg13_lv_nmos w=80u  l=0.13u ng=8

.ends tap_switch
