* ==============================================================================
* pga_core.spice -- analog core of the programmable-gain driver
* ==============================================================================

.subckt pga_core inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vdd vss

xinput inp inn gp gn vgn tap0 tap1 tap2 vdd vss input_net
xarray gp gn outp outn vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd vss gm_array
xload  outp outn vpg vdd vss load
xcmfb  outp outn vcm vpg nb vdd vss cmfb
xbias  vgn vcas vcm nb vdd vss bias

.ends pga_core
