* ==============================================================================
* input_net.spice -- input termination, coupling and gate bias
* ==============================================================================

.subckt input_net inp inn gp gn vgn vss

* termination at the pins
xrtp inp ct vss rppd w=12u l=2.2u b=0   ; 50 ohm with the contact heads
xrtn inn ct vss rppd w=12u l=2.2u b=0
xct  ct vss cap_cmim w=40u l=40u        ; 2.4 pF centre-tap decoupling, bottom plate on vss

* coupling capacitors
* Metal5 bottom plate (second pin) on the pin, where 50 ohm swamps it and the gate keeps its tuning
xccp gp inp cap_cmim w=100u l=100u      ; 15 pF, 0.4 dB lost to the gate capacitance
xccn gn inn cap_cmim w=100u l=100u

* gate resonator
xres gp gn vss peaking_inductor inductance=9.4n ; tunes out the gate capacitance of the array near 2 GHz

* gate bias
xrbp vgn gp vss rppd w=0.5u l=20u b=0   ; 10 kohm, far above the 50 ohm source
xrbn vgn gn vss rppd w=0.5u l=20u b=0

* pin and plate wiring estimate
xwirep inp vss cparasitic c=60f
xwiren inn vss cparasitic c=60f

* bottom plates, 7.136 aF/um2 and 27.5 aF/um of edge
xplatep inp vss cparasitic c=82f
xplaten inn vss cparasitic c=82f

.ends input_net
