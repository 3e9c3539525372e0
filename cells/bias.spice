* ==============================================================================
* bias.spice -- constant-gm reference, replica and cascode bias
* ==============================================================================

.subckt bias vgn vcas vcm nb vdd vss

* ------------------------------------------------------------------------------
* Reference on 1 um devices, 20 uA at tt, for nb and vref
* ------------------------------------------------------------------------------
xn1  nb   nb   vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  $ same as the error amplifier source, so nb copies the reference
xn2  pg   nb   rsn  vss  sg13_lv_nmos w=8u   l=1u    ng=4  $ four times xn1, the beta-multiplier ratio
xrs  rsn  vss  vss  rppd w=1u l=24.3u b=0                  $ about 6.3 kohm, sets 20 uA at tt
xp1  pg   pg   vdd  vdd  sg13_lv_pmos w=15u  l=1u    ng=5  $ 4 uA a finger, long for ratio accuracy and wide for headroom at 1.08 V
xp2  nb   pg   vdd  vdd  sg13_lv_pmos w=15u  l=1u    ng=5  $ unit copy into the nb diode
xcnb nb   vss  cap_cmim w=20u l=20u                        $ 0.6 pF against coupling onto nb

* start-up
* The pull-up is always on and about 0.2 uA strong, so st is high in any state
* where nb has not reached threshold, whatever vcas does while the reference
* is off.
xsp  st   vss  vdd  vdd  sg13_lv_pmos w=0.15u l=20u  ng=1  $ weak pull-up, only charges the gate of xsi
xsn  st   nb   vss  vss  sg13_lv_nmos w=2u   l=0.5u  ng=1  $ overrides xsp as soon as nb passes threshold
xsi  pg   st   nb   vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ pulls pg toward nb while the reference is off

* ------------------------------------------------------------------------------
* Constant-gm loop on unit fingers, 162 uA a branch at tt
* ------------------------------------------------------------------------------
* xm1 is nine of the array's input fingers and xm2 144, both under cascodes of
* the cell's 0.42 um fingers on vref, so the loop holds a unit finger's gm,
* rather than its current, near a constant over the rppd of xlr. xm2's
* cascodes are sixteen times wider too, so their Vgs falls by about the drop
* across xlr and both loop devices see the same Vds, within 16 mV over the
* corners (bias_op). The loop runs beside the 1 um reference and takes only
* vref from it.
xm1  dm   lg   vss  vss  sg13_lv_nmos w=9u     l=0.13u ng=9   $ nine unit fingers, 18 uA each
xc1a lg   vref dm   vss  sg13_lv_nmos w=3.78u  l=0.13u ng=9   $ the cell's always-on cascode, 0.42u a finger
xc1b lg   vref dm   vss  sg13_lv_nmos w=3.78u  l=0.13u ng=9   $ the cell's switched cascode
xm2  dr   lg   rs   vss  sg13_lv_nmos w=144u   l=0.13u ng=144 $ sixteen times xm1, about 160 mV across xlr at tt
xc2a lp   vref dr   vss  sg13_lv_nmos w=60.48u l=0.13u ng=144 $ sixteen times xc1a, like xm2
xc2b lp   vref dr   vss  sg13_lv_nmos w=60.48u l=0.13u ng=144
xlr  rs   vss  vss  rppd w=2u l=7.49u b=0                     $ about 1 kohm, 162 uA at tt
xlp1 lp   lp   vdd  vdd  sg13_lv_pmos w=144u  l=2u    ng=9    $ 18 uA a finger, long against the Vds gap to xlp2
xlp2 lg   lp   vdd  vdd  sg13_lv_pmos w=144u  l=2u    ng=9    $ matches xlp1
xlcg lg   vss  cap_cmim w=20u l=20u                           $ 0.6 pF on the loop's diode node

* start-up
* An always-on sink of about 0.4 uA, a quarter of a percent of the loop
* current, so the loop has no off state and needs no switch. It moves gm
* times R by about 0.35 % at tt and at ss_cold.
xlk  lp   vdd  vss  vss  sg13_lv_nmos w=0.15u l=40u   ng=1

* ------------------------------------------------------------------------------
* Replica of four unit fingers of a cell half
* ------------------------------------------------------------------------------
xpr  vgn  lp   vdd  vdd  sg13_lv_pmos w=64u   l=2u    ng=4    $ four fingers of xlp1, 72 uA
xri  rsrc vgn  vss  vss  sg13_lv_nmos w=4u    l=0.13u ng=4    $ four input fingers of 1u
xrc1 vgn  vcas rsrc vss  sg13_lv_nmos w=1.68u l=0.13u ng=4    $ four cascode fingers of 0.42u
xrc2 vgn  vcas rsrc vss  sg13_lv_nmos w=1.68u l=0.13u ng=4    $ second cascode of each finger
xcgn vgn  vss  cap_cmim w=45u l=45u                           $ 3 pF, vgn only supplies leakage through the gate resistors

* ------------------------------------------------------------------------------
* Cascode reference
* ------------------------------------------------------------------------------
* vref = Vgs(xgc stack) + I*R(xrv). The stack runs at about seven times the
* cascode's current per square, so part of the input device's Vds margin
* follows its overdrive and the rest follows the reference current through
* rppd. Four devices in series give that ratio with over ten times the gate area
* of a single narrow device, for lower Vt mismatch.
xpg  vref pg   vdd  vdd  sg13_lv_pmos w=18u  l=1u    ng=6  $ 24 uA
xgc1 vref vref gs1  vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ short like the cascode, so DIBL and Vt track it
xgc2 gs1  vref gs2  vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ rest of the stack, same unit
xgc3 gs2  vref gs3  vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ same unit
xgc4 gs3  vref gx   vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ same unit
xrv  gx   vss  vss  rppd w=1u l=21u b=0                    $ about 5.5 kohm, keeps the Vds margin above zero at ss_cold
xcvr vref vss  cap_cmim w=25u l=25u                        $ 0.9 pF filter on the buffer input

* ------------------------------------------------------------------------------
* vcas buffer
* ------------------------------------------------------------------------------
xbt  tail nb   vss  vss  sg13_lv_nmos w=4u   l=1u    ng=2  $ two nb units, 40 uA tail
xba  bo   vref tail vss  sg13_lv_nmos w=4u   l=0.13u ng=2  $ input pair, 20 uA a side
xbb  bd   vcas tail vss  sg13_lv_nmos w=4u   l=0.13u ng=2  $ matches xba
xbpd bd   bd   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ density of xbps, keeps the systematic offset small
xbpo bo   bd   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ matches xbpd
xbps vcas bo   vdd  vdd  sg13_lv_pmos w=40u  l=0.13u ng=20 $ pass device, wide for 0.14 V of headroom at ss_hot
xbsk vcas nb   vss  vss  sg13_lv_nmos w=16u  l=1u    ng=8  $ eight nb units, 160 uA class-A pull-down
xccs vcas vss  cap_cmim w=180u l=180u                      $ 48 pF, takes the cascode gate charge of a code change

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
xrt  vdd  vcm  vss  rppd w=1u l=34.2u b=0                  $ about 8.9 kohm
xrb  vcm  vss  vss  rppd w=1u l=43.7u b=0                  $ about 11.4 kohm, 0.56 of vdd and 5 kohm Thevenin
xccm vcm  vss  cap_cmim w=36u l=36u                        $ 2 pF

.ends
