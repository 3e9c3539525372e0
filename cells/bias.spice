* ==============================================================================
* bias.spice -- constant-gm reference, replica and cascode bias
* ==============================================================================

.subckt bias vgn vcas vcm nb vdd vss

* ------------------------------------------------------------------------------
* Reference on 1 um devices, 20 uA at tt, for nb, vlc and the buffer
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
* the cell's 0.42 um fingers on vlc, so the loop holds a unit finger's gm,
* rather than its current, near a constant over the rppd of xlr. xm2's
* cascodes are sixteen times wider too, so their Vgs falls by about the drop
* across xlr and both loop devices see the same Vds, within 16 mV over the
* corners (bias_op). The loop runs beside the 1 um reference and takes only
* vlc from it.
xm1  dm   lg   vss  vss  sg13_lv_nmos w=9u     l=0.13u ng=9   $ nine unit fingers, 18 uA each
xc1a lg   vlc  dm   vss  sg13_lv_nmos w=3.78u  l=0.13u ng=9   $ 0.42u a finger like the cell's cascodes, at 0.13u
xc1b lg   vlc  dm   vss  sg13_lv_nmos w=3.78u  l=0.13u ng=9   $ the cell's switched cascode
xm2  dr   lg   rs   vss  sg13_lv_nmos w=144u   l=0.13u ng=144 $ sixteen times xm1, about 160 mV across xlr at tt
xc2a lp   vlc  dr   vss  sg13_lv_nmos w=60.48u l=0.13u ng=144 $ sixteen times xc1a, like xm2
xc2b lp   vlc  dr   vss  sg13_lv_nmos w=60.48u l=0.13u ng=144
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
* Loop cascode gate
* ------------------------------------------------------------------------------
* vlc = Vgs(xgc stack) + I*R(xrv), fed from the 1 um reference rather than the
* loop, so the loop's cascodes never wait on the loop's own current.
xpg  vlc  pg   vdd  vdd  sg13_lv_pmos w=18u  l=1u    ng=6  $ 24 uA
xgc1 vlc  vlc  gs1  vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ short like the cascode, so DIBL and Vt track it
xgc2 gs1  vlc  gs2  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xgc3 gs2  vlc  gs3  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xgc4 gs3  vlc  gx   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xrv  gx   vss  vss  rppd w=1u l=21u b=0                    $ about 5.5 kohm
xcvr vlc  vss  cap_cmim w=25u l=25u                        $ 0.9 pF

* ------------------------------------------------------------------------------
* Input device Vds reference
* ------------------------------------------------------------------------------
* The input finger's saturation voltage is close to 2 I/gm, and the loop holds
* gm times the rppd of xlr, so a loop finger's current through rppd tracks it
* over process and temperature. vref is about 1.4 times the saturation voltage,
* and the vcas servo holds the replica's input drain there.
xpv  vref lp   vdd  vdd  sg13_lv_pmos w=16u  l=2u    ng=1  $ one finger of xlp1, 18 uA
xrx  vref vss  vss  rppd w=1u l=57u b=0                    $ about 15 kohm, 270 mV at tt
xcvx vref vss  cap_cmim w=25u l=25u                        $ 0.9 pF

xcas vgn  vcas vcas lp vref pg nb vdd vss cascode_bias

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
xrt  vdd  vcm  vss  rppd w=1u l=34.2u b=0                  $ about 8.9 kohm
xrb  vcm  vss  vss  rppd w=1u l=43.7u b=0                  $ about 11.4 kohm, 0.56 of vdd and 5 kohm Thevenin
xccm vcm  vss  cap_cmim w=36u l=36u                        $ 2 pF

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
* About 0.15 fF/um: nets that leave the block run about 300 um to the array,
* the input network and cmfb, and nets inside it about 130 um.
xwvgn vgn  vss cparasitic c=45f
xwvcs vcas vss cparasitic c=45f
xwnb  nb   vss cparasitic c=45f
xwvcm vcm  vss cparasitic c=45f
xwvrf vref vss cparasitic c=20f
xwvlc vlc  vss cparasitic c=20f
xwpg  pg   vss cparasitic c=20f
xwlg  lg   vss cparasitic c=20f
xwlp  lp   vss cparasitic c=20f

.ends

* ==============================================================================
* Replica and vcas servo
* ==============================================================================
* The drive output and the vcas net are separate ports only so that a bench
* can open the loop between them; bias ties them together.

.subckt cascode_bias vgn vcas drive lp vref pb nb vdd vss

* ------------------------------------------------------------------------------
* Replica of four unit fingers of a cell half
* ------------------------------------------------------------------------------
xpr  vgn  lp   vdd  vdd  sg13_lv_pmos w=64u   l=2u    ng=4    $ four fingers of xlp1, 72 uA
xri  rsrc vgn  vss  vss  sg13_lv_nmos w=4u    l=0.13u ng=4    $ four input fingers of 1u
xrc1 vgn  vcas rsrc vss  sg13_lv_nmos w=1.68u l=0.2u  ng=4    $ four cascode fingers of the cell, 0.42u by 0.2u
xrc2 vgn  vcas rsrc vss  sg13_lv_nmos w=1.68u l=0.2u  ng=4    $ second cascode of each finger
xcgn vgn  vss  cap_cmim w=45u l=45u                           $ 3 pF, vgn only supplies leakage through the gate resistors

* ------------------------------------------------------------------------------
* Servo
* ------------------------------------------------------------------------------
* The error amplifier holds the replica's input drain rsrc at vref by moving
* vcas, so the cascodes' Vgs drops out. Its inputs sit near 0.25 V, hence the
* PMOS pair. The pass device is a mirror of xbpd, so its gate is referred to
* vdd and the NMOS stage xbn matches the mirror for a small systematic offset.
* At 1.08 V and 85 C only about 0.1 V is left across the pass device, which
* is below any PMOS's saturation voltage there.
xbt  tail pb   vdd  vdd  sg13_lv_pmos w=30u  l=1u    ng=10 $ ten pg units, 40 uA tail
xba  bd   vref tail vdd  sg13_lv_pmos w=8u   l=0.5u  ng=4  $ input pair, 20 uA a side
xbb  bo   rsrc tail vdd  sg13_lv_pmos w=8u   l=0.5u  ng=4  $ matches xba
xbmd bd   bd   vss  vss  sg13_lv_nmos w=4u   l=0.5u  ng=2
xbmo bo   bd   vss  vss  sg13_lv_nmos w=4u   l=0.5u  ng=2  $ matches xbmd
xbn  pd   bo   vss  vss  sg13_lv_nmos w=0.8u l=0.5u  ng=1  $ density of xbmd, 4 uA
xbpd pd   pd   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xbps drive pd  vdd  vdd  sg13_lv_pmos w=40u  l=0.13u ng=20 $ twenty xbpd fingers, 80 uA
xbsk drive nb  vss  vss  sg13_lv_nmos w=8u   l=1u    ng=4  $ four nb units, 80 uA class-A pull-down
xccs vcas vss  cap_cmim w=207u l=207u                      $ 64 pF, holds the output common mode within 30 mV of a full-range jump at ff_cold

.ends
