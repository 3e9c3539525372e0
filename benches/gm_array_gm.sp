* gm_array -- differential transconductance of the array at code 17
* ==============================================================================
* gm_array_gm.sp -- transconductance and input capacitance of gm_array
* ==============================================================================
* The array is biased as in the driver: gates near the replica's vgn, outputs
* held at the common mode by ideal sources, vcas ideal and every enable at the
* supply. Figures are for the whole array at 2 GHz.

.param vgate = 0.62
.param vcascode = 0.92
.param vout = 0.66

* supplies and bias
vsupply vdd  0 {vdd}
vcas    vcas 0 {vcascode}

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

* gates driven differentially
vgp gp 0 dc {vgate} ac 0.5
vgn gn 0 dc {vgate} ac -0.5

* outputs held at the common mode
vop outp 0 dc {vout}
von outn 0 dc {vout}

xdut gp gn outp outn vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd 0 gm_array

.control
op
let idc = -i(vop) * 1e3
echo "idc_ma = $&idc"
ac lin 1 2e9 2e9
let w = 2 * pi * 2e9
let gm = abs(i(von) - i(vop)) * 1e3
let cin = imag(-i(vgp)) / 0.5 / w * 1e15
echo "gm_ms = $&gm"
echo "cin_ff = $&cin"
.endc

.end
