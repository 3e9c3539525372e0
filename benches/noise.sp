* noise -- noise figure at code 17 and 2 GHz, an estimate from .noise
* ==============================================================================
* noise.sp -- input-referred noise against the 100 ohm source
* ==============================================================================
* The source's two 50 ohm resistors are moved to 290 K whatever the bench
* temperature, so the post script's ratio of the input-referred density to
* 4kT0 times 100 ohm is the standard noise figure at every corner. The PA's
* 100 ohm is noiseless, because its noise is the PA's and not the driver's.

.include $ROOT/cells/pga_core.spice
.include $ROOT/benches/enables.inc
.param code  = 17
.param state = 0

* supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

* device under test and PA
xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vdd 0 pga_core
cpa  outp outn 200f
rpa  outp outn 100 noisy=0

* 100 ohm differential source
vsrc  s1p s1n dc 0 ac 1
vmid  s1n 0 0
rsrcp s1p inp 50
rsrcn s1n inn 50

.control
set wr_singlescale
set wr_vecnames
op
wrdata enables_code17.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
* source at 290 K
* In .noise, ngspice 45 took a resistor's instance temp of 16.85 C as 317 K at
* 27 C, an offset like dtemp, so dtemp is set from the bench temperature.
let offset = 16.85 - $temp
alter rsrcp dtemp = $&offset
alter rsrcn dtemp = $&offset
noise v(outp, outn) vsrc lin 3 1.9e9 2.1e9
setplot noise1
wrdata noise_input.txt inoise_spectrum
.endc

.end
