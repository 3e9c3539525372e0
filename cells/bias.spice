* ==============================================================================
* bias.spice -- constant-gm reference, replica and cascode bias
* ==============================================================================

.subckt bias vgn vcas vcm nb vdd vss

* ------------------------------------------------------------------------------
* Constant-gm reference, 20 uA at tt
* ------------------------------------------------------------------------------
xn1  nb   nb   vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  $ same as the error amplifier source, so nb copies the reference
xn2  pg   nb   rsn  vss  sg13_lv_nmos w=8u   l=1u    ng=4  $ four times xn1, the beta-multiplier ratio
xrs  rsn  vss  vss  rppd w=1u l=24.3u b=0                  $ about 6.3 kohm, sets 20 uA at tt
xp1  pg   pg   vdd  vdd  sg13_lv_pmos w=15u  l=1u    ng=5  $ 4 uA a finger, long for ratio accuracy and wide for headroom at 1.08 V
xp2  nb   pg   vdd  vdd  sg13_lv_pmos w=15u  l=1u    ng=5  $ unit copy into the nb diode
xcnb nb   vss  cap_cmim w=20u l=20u                        $ 0.6 pF against coupling onto nb

* start-up
* The pull-up is gated by vcas rather than tied low, so it is cut off once the
* buffer runs and the inverter draws no static current.
xsp  st   vcas vdd  vdd  sg13_lv_pmos w=0.15u l=10u  ng=1  $ weak pull-up, only charges the gate of xsi
xsn  st   nb   vss  vss  sg13_lv_nmos w=1u   l=0.5u  ng=1  $ overrides xsp as soon as nb passes threshold
xsi  pg   st   nb   vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ pulls pg toward nb while the reference is off

* ------------------------------------------------------------------------------
* Replica of four unit fingers of a cell half
* ------------------------------------------------------------------------------
xpr  vgn  pg   vdd  vdd  sg13_lv_pmos w=54u  l=1u    ng=18 $ 18 fingers, 72 uA, 18 uA for each replica finger
xri  rsrc vgn  vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=4  $ four input fingers of 1u
xrc1 vgn  vcas rsrc vss  sg13_lv_nmos w=1.68u  l=0.13u ng=4  $ four cascode fingers of 0.42u
xrc2 vgn  vcas rsrc vss  sg13_lv_nmos w=1.68u  l=0.13u ng=4  $ second cascode of each finger
xcgn vgn  vss  cap_cmim w=45u l=45u                        $ 3 pF, vgn only supplies leakage through the gate resistors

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
xrv  gx   vss  vss  rppd w=1u l=15u b=0                    $ about 4 kohm, centers the Vds margin over the corners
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
