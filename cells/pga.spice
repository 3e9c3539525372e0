* ==============================================================================
* pga.spice -- programmable-gain driver with its gain decoder
* ==============================================================================

.subckt pga inp inn outp outn clk rst_n gain0 gain1 gain2 gain3 gain4 att0 att1 vdd vddd vss

xcore    inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vdd vss pga_core
xdecoder clk rst_n gain0 gain1 gain2 gain3 gain4 att0 att1 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vddd vss gain_decoder

.ends pga
