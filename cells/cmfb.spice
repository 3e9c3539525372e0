* ==============================================================================
* cmfb.spice -- output common-mode sense and error amplifier
* ==============================================================================
* Both the sensed level and vcm are scaled by the same rppd ratio of about
* 0.55 before the PMOS pair, which keeps the tail in saturation at 1.08 V and
* -40 C. vcm arrives through about 5 kohm, so the reference side matches the
* two 10 kohm sense resistors in parallel.

.subckt cmfb outp outn vcm vpg nb vdd vss

* sense
xsnp outp sense vss rppd w=0.5u l=19.5u b=0   ; 10 kohm, light on the 70 ohm load
xsnn outn sense vss rppd w=0.5u l=19.5u b=0

* matched dividers
xdsa sense gsense vss rppd w=0.5u l=25u b=0   ; 13 kohm
xdsb gsense vss vss rppd w=0.5u l=42u b=0     ; 22 kohm
xdra vcm gref vss rppd w=0.5u l=25u b=0
xdrb gref vss vss rppd w=0.5u l=42u b=0

* tail bias from nb
xbn  pb nb vss vss sg13_lv_nmos w=2u l=1u ng=1     ; 20 uA copy of the reference
xbp  pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xtail tail pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2  ; 40 uA tail

* PMOS input pair, weak inversion for a low Vsg
xinp mir gsense tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
xinr vpg gref tail vdd sg13_lv_pmos w=20u l=0.5u ng=4

* mirror load
xmd mir mir vss vss sg13_lv_nmos w=4u l=1u ng=1
xmo vpg mir vss vss sg13_lv_nmos w=4u l=1u ng=1

* compensation on the source gates
* Metal5 bottom plate (second pin) on vdd, to keep substrate noise off vpg
xcc vpg vdd cap_cmim w=20u l=20u               ; 0.6 pF, sets the loop bandwidth
xplate vdd vss cparasitic c=5f                 ; bottom plate, 7.136 aF/um2 and 27.5 aF/um of edge

* wiring estimate, about 0.1 fF/um of Metal2 or Metal3
xwsense sense vss cparasitic c=15f             ; 150 um from the sense resistors at the outputs
xwdivs  gsense vss cparasitic c=5f             ; divider taps, 50 um to the pair, equal on both sides
xwdivr  gref   vss cparasitic c=5f
xwvpg   vpg    vss cparasitic c=60f            ; 600 um trunk and branches to both 1000 um sources
xwtail  tail   vss cparasitic c=5f             ; 50 um between the tail and the pair's common source

.ends cmfb
