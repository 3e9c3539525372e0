* ==============================================================================
* load.spice -- PMOS sources, peaked resistive load, stabiliser
* ==============================================================================

.subckt load outp outn vpg vdd vss

* current sources, 11 mA a side
xsrcp outp vpg vdd vdd sg13_lv_pmos w=1000u l=0.3u ng=100 ; Vsg 0.65 V, Vdsat 0.25 V, ro near 400 ohm
xsrcn outn vpg vdd vdd sg13_lv_pmos w=1000u l=0.3u ng=100

* shunt-peaked load, no DC current
xrlp outp lp vss rppd w=160u l=0.5u b=0  ; about 1 ohm a side, little loss beside the coil
xpeak lp ln vss peaking_inductor inductance=6.4n ; resonates the output capacitance near 2 GHz
xrln outn ln vss rppd w=160u l=0.5u b=0

* stabiliser
xrsp outp sp vss rppd w=2u l=2u b=0     ; about 260 ohm a side
xcs  sp sn cap_cmim w=6u l=6u           ; about 55 fF, damps only far above the band, bottom plate on sn
xrsn outn sn vss rppd w=2u l=2u b=0

* output wiring estimate
xwirep outp vss cparasitic c=40f
xwiren outn vss cparasitic c=40f

* stabiliser bottom plate, 7.136 aF/um2 and 27.5 aF/um of edge
xplate sn vss cparasitic c=1f

.ends load
