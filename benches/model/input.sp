* model input -- input network transfer in every coarse state, and its noise
* ==============================================================================
* input.sp -- input_net into gm_array, outputs held at the operating point
* ==============================================================================
* The source resistors are noiseless here; the model adds the source's own
* noise, so what this deck reports is the network's and the gates' alone.
* States 1 and 2 differ from state 0 only in the tap, so they get the
* transfer and not the noise.

.include $ROOT/benches/model/states.inc
.param enable = 1

* supplies and bias
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}
vcasb   vcas 0 {vcas_op}
vgnb    vgn  0 {vgn_op}
voutp   outp 0 {out_op}
voutn   outn 0 {out_op}

* tap selects through kit buffers, changed by alter
vtaplevel0 taplevel0 0 {vddd}
vtaplevel1 taplevel1 0 0
vtaplevel2 taplevel2 0 0
xtapbuffer0 tap0 taplevel0 vddd 0 sg13g2_buf_1
xtapbuffer1 tap1 taplevel1 vddd 0 sg13g2_buf_1
xtapbuffer2 tap2 taplevel2 vddd 0 sg13g2_buf_1

* input network and the array's gates
xinput inp inn gp gn vgn tap0 tap1 tap2 vdd 0 input_net
xarray gp gn outp outn vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd 0 gm_array

* 100 ohm differential source, 1 V EMF
vsrc  s1p s1n dc 0 ac 1
vmid  s1n 0 0
rsrcp s1p inp 50 noisy=0
rsrcn s1n inn 50 noisy=0

* Each ac keeps its operating point as a plot of its own, which gives the
* enables and tap selects without a separate op.
.option keepopinfo

.control
set wr_singlescale
set wr_vecnames
let logic = @vlogic[dc]

* transfer of each tap
foreach st 0 1 2
  alter vtaplevel0 dc = 0
  alter vtaplevel1 dc = 0
  alter vtaplevel2 dc = 0
  alter vtaplevel$st dc = $&logic
  ac lin 9 1.6e9 2.4e9
  let vgate = v(gp) - v(gn)
  let vpin = v(inp) - v(inn)
  wrdata input_transfer_tap{$st}.txt vgate vpin
  setplot previous
  wrdata enables_input_tap{$st}.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
end

* noise of tap 0
alter vtaplevel0 dc = $&logic
alter vtaplevel2 dc = 0
noise v(gp, gn) vsrc lin 3 1.9e9 2.1e9
setplot previous
wrdata input_noise.txt onoise_spectrum
.endc

.end
