* ==============================================================================
* bias.spice -- constant-gm reference, replica and cascode bias
* ==============================================================================

.subckt bias vgn vcas vcm nb vdd vss

* ------------------------------------------------------------------------------
* Constant-gm loop, 159 uA a branch at tt
* ------------------------------------------------------------------------------
* xm1 and its cascodes are one cell half of nine unit fingers, diode-connected
* from the cascode drains, so the loop itself is the replica that vgn comes
* from. xm2 and its cascodes are sixteen times wider, so the cascodes' Vgs
* falls by about the drop across xrs and both loop devices see the same Vds.
* The wide ratio puts about 140 mV across xrs, which halves the loop's
* sensitivity to Vt mismatch against a ratio of four.
xm1  dm   vgn  vss  vss  sg13_lv_nmos w=9u    l=0.13u ng=9   $ nine unit fingers, 17.6 uA each
xc1a vgn  vref dm   vss  sg13_lv_nmos w=3.78u l=0.13u ng=9   $ always-on cascode, 0.42u a finger
xc1b vgn  vref dm   vss  sg13_lv_nmos w=3.78u l=0.13u ng=9   $ switched cascode
xm2  dr   vgn  rs   vss  sg13_lv_nmos w=144u  l=0.13u ng=144 $ sixteen times xm1, for a large drop across xrs
xc2a pg   vref dr   vss  sg13_lv_nmos w=60.48u l=0.13u ng=144 $ sixteen times xc1a, like xm2
xc2b pg   vref dr   vss  sg13_lv_nmos w=60.48u l=0.13u ng=144
xrs  rs   vss  vss  rppd w=2u l=7.6u  b=0                    $ about 1 kohm, 159 uA at tt
xp1  pg   pg   vdd  vdd  sg13_lv_pmos w=128u  l=2u    ng=8   $ 20 uA a finger, long against the Vds gap to xp2
xp2  vgn  pg   vdd  vdd  sg13_lv_pmos w=128u  l=2u    ng=8
xcgn vgn  vss  cap_cmim w=45u l=45u                          $ 3 pF against the gate resistors' coupling

* start-up
* The pull-up is always on and about 0.2 uA strong, so st is high in any state
* where nb has not reached threshold. Gating it by vref or vcas left a stuck
* state at ss_cold, with both sitting near a threshold while the loop was off.
xsp  st   vss  vdd  vdd  sg13_lv_pmos w=0.15u l=20u   ng=1   $ weak pull-up, only charges the gate of xsi
xsn  st   nb   vss  vss  sg13_lv_nmos w=2u    l=0.5u  ng=1   $ overrides xsp as soon as nb passes threshold
xsi  pg   st   vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ pulls pg down while the loop is off

* ------------------------------------------------------------------------------
* Copies of the loop current
* ------------------------------------------------------------------------------
xpn  nb   pg   vdd  vdd  sg13_lv_pmos w=16u   l=2u    ng=1   $ one finger, about 20 uA
xnb  nb   nb   vss  vss  sg13_lv_nmos w=2u    l=1u    ng=1   $ same as the error amplifier source
xcnb nb   vss  cap_cmim w=20u l=20u                          $ 0.6 pF against coupling onto nb
xpr  vref pg   vdd  vdd  sg13_lv_pmos w=32u   l=2u    ng=2   $ about 40 uA, 20 uA for the stack and 20 uA for xfr

* ------------------------------------------------------------------------------
* Cascode reference
* ------------------------------------------------------------------------------
* vref = Vgs(xgc stack) + I*R(xrv). Part of the input device's Vds margin
* follows its overdrive and the rest follows the reference current through
* rppd.
xgc1 vref vref gs1  vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ short like the cascode, so DIBL and Vt track it
xgc2 gs1  vref gs2  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xgc3 gs2  vref gs3  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xgc4 gs3  vref gs4  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xgc5 gs4  vref gs5  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xgc6 gs5  vref gx   vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xrv  gx   vss  vss  rppd w=1u l=15u b=0                      $ about 4 kohm, centres the Vds margin over the corners
xcvr vref vss  cap_cmim w=25u l=25u                          $ 0.9 pF filter on the buffer input

* ------------------------------------------------------------------------------
* vcas buffer
* ------------------------------------------------------------------------------
* Flipped follower with a mirror output. xfm1 senses vcas at its source and
* steers the sink current between itself and the diode xfd, and xfm2 returns
* 24 times the diode current to vcas. A full-range code change draws about
* 1.5 pC of cascode gate charge in 100 ps and pulls vcas down by about 150 mV,
* so xfm1 turns off and xfm2 sources milliamperes until vcas is back. The
* decoupling is kept small, because a larger one slows the final approach more
* than it shrinks the dip.
xfr  vref vg1  vg1  vdd  sg13_lv_pmos w=2.5u  l=0.13u ng=1   $ a little denser than a finger of xfm1, whose Vsd is lower
xfrs vg1  nb   vss  vss  sg13_lv_nmos w=2u    l=1u    ng=1   $ one nb unit
xcg1 vg1  vss  cap_cmim w=50u l=50u                          $ 3.8 pF, holds vg1 against xfm1's gate coupling from the dip
xfm1 x    vg1  vcas vdd  sg13_lv_pmos w=48u   l=0.13u ng=16  $ about 325 uA
xfsk x    nb   vss  vss  sg13_lv_nmos w=34u   l=1u    ng=17  $ seventeen nb units, 340 uA
xfd  x    x    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1   $ takes the 14 uA that xfm1 leaves
xfm2 vcas x    vdd  vdd  sg13_lv_pmos w=48u   l=0.13u ng=24  $ 24 times xfd
xccs vcas vss  cap_cmim w=65u l=65u                          $ 6.3 pF, with about 3 pF of the array's gates

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
xrt  vdd  vcm  vss  rppd w=1u l=34.2u b=0                  $ about 8.9 kohm
xrb  vcm  vss  vss  rppd w=1u l=43.7u b=0                  $ about 11.4 kohm, 0.56 of vdd and 5 kohm Thevenin
xccm vcm  vss  cap_cmim w=36u l=36u                        $ 2 pF

.ends
