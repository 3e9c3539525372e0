* model array -- transconductance, output admittance, noise and DC curves
* ==============================================================================
* array.sp -- gm_array with every cell on, then every cell off
* ==============================================================================
* The gates and outputs are held at the operating point of the whole core
* (gate_op, out_op, vcas_op), so the array sees the bias that it has there.
* Each output reaches its source through a noiseless 1 ohm, whose voltage
* gives the short-circuit noise current. The DC surfaces span differential
* gate and output voltages wider than the swing at P1dB.

.include $ROOT/benches/model/states.inc
.param enable = 1
.param acin = 1
.param acout = 0

* supplies and cascode bias
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}
vcasb   vcas 0 {vcas_op}

* array under test
xdut gp gn outp outn vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd 0 gm_array

* differential gate drive
vsi si 0 dc 0 ac {acin}
bgp gp 0 v = gate_op + v(si) / 2
bgn gn 0 v = gate_op - v(si) / 2

* differential output drive through the meters
vso so 0 dc 0 ac {acout}
bop xp 0 v = out_op + v(so) / 2
bon xn 0 v = out_op - v(so) / 2
vmp xp mp 0
vmn xn mn 0
rmp mp outp 1 noisy=0
rmn mn outn 1 noisy=0

.control
set wr_singlescale
set wr_vecnames

foreach ss 1 0
  alterparam enable = $ss
  alterparam acin = 1
  alterparam acout = 0
  reset
  op
  wrdata enables_state{$ss}.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17

  * gate drive, outputs nearly shorted
  ac lin 9 1.6e9 2.4e9
  let vg = v(gp) - v(gn)
  let vo = v(outp) - v(outn)
  let io = (i(vmp) - i(vmn)) / 2
  wrdata array_drive_state{$ss}.txt vg vo io

  * output drive, gates held
  alterparam acin = 0
  alterparam acout = 1
  reset
  ac lin 9 1.6e9 2.4e9
  let vg = v(gp) - v(gn)
  let vo = v(outp) - v(outn)
  let io = (i(vmp) - i(vmn)) / 2
  wrdata array_output_state{$ss}.txt vg vo io

  * short-circuit noise
  noise v(outp, outn) vso lin 3 1.9e9 2.1e9
  setplot previous
  wrdata array_noise_state{$ss}.txt onoise_spectrum
end

* DC surfaces
foreach ss 1 0
  alterparam enable = $ss
  reset
  dc vsi -0.3125 0.3125 0.03125 vso -1 1 0.0625
  let vi = v(gp) - v(gn)
  let vo = v(outp) - v(outn)
  let io = (i(vmp) - i(vmn)) / 2
  wrdata array_dc_state{$ss}.txt vi vo io
end
.endc

.end
