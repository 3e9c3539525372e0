* gm_cell -- small-signal figures of one cell, enabled and disabled
* ==============================================================================
* gm_cell.sp -- transconductance, input and output admittance of gm_cell
* ==============================================================================
* The cell is biased like the array: gates at the replica's vgn, outputs held
* at the common mode, vcas ideal. Figures are per unit finger unless named
* otherwise, at 2 GHz. leak_ratio is the disabled cell's transconductance over
* the enabled one's, which stays small only while both cascode gates of a
* disabled half see the same driver impedance.

.param fingers = 28
.param state = 1
.param vgate = 0.62
.param vcascode = 0.92
.param vout = 0.68
.param drive = 1

* supplies and bias
vsupply vdd 0 {vdd}
vcas    vcas 0 {vcascode}
ven     en 0 {state * vdd}

* gate drive, differential or on the gates' common mode
vgp gp 0 dc {vgate} ac {(drive == 1) ? 0.5 : 0}
vgn gn 0 dc {vgate} ac {(drive == 1) ? -0.5 : 0}

* outputs held at the common mode, driven for the output admittance
vop outp 0 dc {vout} ac {(drive == 2) ? 0.5 : 0}
von outn 0 dc {vout} ac {(drive == 2) ? -0.5 : 0}

xcell gp gn outp outn vcas en vdd 0 gm_cell fingers={fingers}

.control
let w = 2 * pi * 2e9
let fingers = 28
alterparam fingers = 28
foreach st 1 0
  alterparam state = $st
  alterparam drive = 1
  reset
  op
  let idc = -i(vop) / fingers * 1e6
  echo "idc_state{$st}_ua = $&idc"
  ac lin 1 2e9 2e9
  let gm = real(i(von) - i(vop)) / fingers * 1e3
  let cin = imag(-i(vgp)) / 0.5 / w / fingers * 1e15
  echo "gm_state{$st}_ms = $&gm"
  let gm_magnitude = abs(i(von) - i(vop))
  set gm_magnitude_$st = "$&gm_magnitude"
  echo "cin_state{$st}_ff = $&cin"
  alterparam drive = 2
  reset
  ac lin 1 2e9 2e9
  let yout = -i(vop) / 0.5
  let gout = real(yout) / fingers * 1e6
  let cout = imag(yout) / w / fingers * 1e15
  echo "gout_state{$st}_us = $&gout"
  echo "cout_state{$st}_ff = $&cout"
end

* residual 2 GHz transconductance of a disabled cell
let leak = $gm_magnitude_0 / $gm_magnitude_1
echo "leak_ratio = $&leak"
.endc

.end
