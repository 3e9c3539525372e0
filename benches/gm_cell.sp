* gm_cell -- small-signal figures of one cell, enabled and disabled
* ==============================================================================
* gm_cell.sp -- transconductance, input and output admittance of gm_cell
* ==============================================================================
* The cell runs at the circuit's own bias: the bias block in the same deck
* gives vgn to the gates and vcas to the cascodes, and the outputs are held at
* its vcm, where the common-mode loop holds them. Figures are per unit finger
* unless named otherwise, at 2 GHz. leak_ratio is the disabled cell's
* transconductance over the enabled one's, which stays small only while both
* cascode gates of a disabled half see the same driver impedance.

.param fingers = 28
.param state = 1
.param drive = 1

* supplies and bias
vsupply vdd 0 {vdd}
ven     en 0 {state * vdd}
xbias   vgn vcas vcm nb vdd 0 bias

* gate drive on vgn, differential or on the gates' common mode
vgp gp vgn dc 0 ac {(drive == 1) ? 0.5 : 0}
vgn gn vgn dc 0 ac {(drive == 1) ? -0.5 : 0}

* outputs held at vcm, driven for the output admittance
eop hop 0 vcm 0 1
eon hon 0 vcm 0 1
vop outp hop dc 0 ac {(drive == 2) ? 0.5 : 0}
von outn hon dc 0 ac {(drive == 2) ? -0.5 : 0}

xcell gp gn outp outn vcas en vdd 0 gm_cell fingers={fingers} drivers={fingers/2}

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
  let vgate = v(vgn)
  let vcascode = v(vcas)
  let vout = v(vcm)
  echo "idc_state{$st}_ua = $&idc"
  echo "vgn_state{$st}_v = $&vgate"
  echo "vcas_state{$st}_v = $&vcascode"
  echo "vout_state{$st}_v = $&vout"
  let margin = 1000 * (@n.xcell.xinp.nsg13_lv_nmos[vds] - @n.xcell.xinp.nsg13_lv_nmos[vdss])
  echo "vds_margin_state{$st}_mv = $&margin"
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
