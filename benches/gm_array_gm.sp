* gm_array -- differential transconductance of the array at code 17
* ==============================================================================
* gm_array_gm.sp -- transconductance and input capacitance of gm_array
* ==============================================================================
* The array runs at the circuit's own bias: the bias block in the same deck
* gives vgn to the gates and vcas to the cascodes, and the outputs are held at
* its vcm, where the common-mode loop holds them. Figures are for the whole
* array at 2 GHz, every enable at the supply.

* supplies
vsupply vdd 0 {vdd}

* bias block, as in pga_core
xbias vgn vcas vcm nb vdd 0 bias

* enables of code 17
ven0  en0  0 {vdd}
ven1  en1  0 {vdd}
ven2  en2  0 {vdd}
ven3  en3  0 {vdd}
ven4  en4  0 {vdd}
ven5  en5  0 {vdd}
ven6  en6  0 {vdd}
ven7  en7  0 {vdd}
ven8  en8  0 {vdd}
ven9  en9  0 {vdd}
ven10 en10 0 {vdd}
ven11 en11 0 {vdd}
ven12 en12 0 {vdd}
ven13 en13 0 {vdd}
ven14 en14 0 {vdd}
ven15 en15 0 {vdd}
ven16 en16 0 {vdd}
ven17 en17 0 {vdd}

* gates on vgn, driven differentially
vgp gp vgn dc 0 ac 0.5
vgn gn vgn dc 0 ac -0.5

* outputs held at vcm
eop hop 0 vcm 0 1
eon hon 0 vcm 0 1
vop outp hop 0
von outn hon 0

xdut gp gn outp outn vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd 0 gm_array

.control
op
let idc = -i(vop) * 1e3
let vgate = v(vgn)
let vcascode = v(vcas)
let vout = v(vcm)
echo "idc_ma = $&idc"
echo "vgn_v = $&vgate"
echo "vcas_v = $&vcascode"
echo "vout_v = $&vout"
ac lin 1 2e9 2e9
let w = 2 * pi * 2e9
let gm = abs(i(von) - i(vop)) * 1e3
let cin = imag(-i(vgp)) / 0.5 / w * 1e15
echo "gm_ms = $&gm"
echo "cin_ff = $&cin"
.endc

.end
