* model input -- input network transfer and noise, gates loaded by the array
* ==============================================================================
* input.sp -- input_net into gm_array, outputs held at the operating point
* ==============================================================================
* The source resistors are noiseless here; the model adds the source's own
* noise, so what this deck reports is the network's and the gates' alone.

.include $ROOT/benches/model/states.inc
.param state = 1

* supplies and bias
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}
vcasb   vcas 0 {vcas_op}
vgnb    vgn  0 {vgn_op}
voutp   outp 0 {out_op}
voutn   outn 0 {out_op}

* input network and the array's gates
xinput inp inn gp gn vgn tap0 tap1 tap2 vdd 0 input_net
xarray gp gn outp outn vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd 0 gm_array

* 100 ohm differential source, 1 V EMF
vsrc  s1p s1n dc 0 ac 1
vmid  s1n 0 0
rsrcp s1p inp 50 noisy=0
rsrcn s1n inn 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
op
wrdata enables_input.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17
ac lin 9 1.6e9 2.4e9
let vgate = v(gp) - v(gn)
let vpin = v(inp) - v(inn)
wrdata input_transfer.txt vgate vpin
noise v(gp, gn) vsrc lin 3 1.9e9 2.1e9
setplot previous
wrdata input_noise.txt onoise_spectrum
.endc

.end
