* ladder -- tapped termination and tap switches in every coarse state
* ==============================================================================
* ladder.sp -- tap gains, flatness, off-path isolation and switch capacitance
* ==============================================================================
* input_net drives the array at code 17 at the bias block's own voltages, from
* a 100 ohm differential source. Each state's gain to the gates is taken
* against state 0 from 1.6 to 2.4 GHz. A second, unloaded set of tap paths
* gives the isolation of one off path between 25 ohm terminations, and the
* capacitance that the switches put on a summing node.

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

* tap selects, changed by alter
vtap0 tap0 0 {vdd}
vtap1 tap1 0 0
vtap2 tap2 0 0

* 100 ohm differential source, balanced about ground so that both halves of
* the ladder are driven
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* input network into the array, outputs held at vcm
xinput inp inn gp gn vgn tap0 tap1 tap2 vdd 0 input_net
eop hop 0 vcm 0 1
eon hon 0 vcm 0 1
vop outp hop 0
von outn hon 0
xarray gp gn outp outn vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd 0 gm_array

* one set of tap paths between 25 ohm terminations
* Path 0 is driven and loaded; paths 1 and 2 are terminated at their taps.
* Path 0 off with path 1 on gives the isolation, path 0 on the reference.
* The capacitance on the summing node is read with the drive shorted.
vtestp  tstp 0 dc 0 ac 0.5
vtestn  tstn 0 dc 0 ac -0.5
rtestp  tstp ap 25
rtestn  tstn an 25
rloadp  sump 0 25
rloadn  sumn 0 25
rquietp qp 0 25
rquietn qn 0 25
xpaths  ap qp qp sump an qn qn sumn ptap0 ptap1 ptap2 vdd 0 tap_paths
vptap0  ptap0 0 0
vptap1  ptap1 0 {vdd}
vptap2  ptap2 0 0

* summing node capacitance, every tap at AC ground
xcpaths 0 0 0 csum 0 0 0 csumn ctap0 ctap1 ctap2 vdd 0 tap_paths
vctap0  ctap0 0 {vdd}
vctap1  ctap1 0 0
vctap2  ctap2 0 0
vcsum   cdrv 0 dc 0 ac 1
rcsum   cdrv csum 1k
rcsumn  csumn 0 1k

.control
set wr_singlescale
set wr_vecnames
let logic = @vsupply[dc]

* gain of each state from 1.6 to 2.4 GHz, and the capacitance on a summing
* node with the same path on
foreach st 0 1 2
  alter vtap0 dc = 0
  alter vtap1 dc = 0
  alter vtap2 dc = 0
  alter vtap$st dc = $&logic
  alter vctap0 dc = 0
  alter vctap1 dc = 0
  alter vctap2 dc = 0
  alter vctap$st dc = $&logic
  ac lin 9 1.6e9 2.4e9
  let vgate = v(gp) - v(gn)
  let vsum = v(csum)
  let vdrive = v(cdrv)
  wrdata ladder_state{$st}.txt vgate vsum vdrive
end

* off path and on path at 2.4 GHz
foreach st 0 1
  alter vptap0 dc = 0
  alter vptap1 dc = 0
  alter vptap$st dc = $&logic
  ac lin 1 2.4e9 2.4e9
  let vload = v(sump) - v(sumn)
  wrdata ladder_path{$st}.txt vload
end
.endc

.end
