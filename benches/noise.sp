* noise -- noise figure at code 17 and 2 GHz, an estimate from .noise
* ==============================================================================
* noise.sp -- input-referred noise against the 100 ohm source
* ==============================================================================
* The source's two 50 ohm resistors are the only reference noise, so the noise
* figure is the input-referred density over 4kT times 100 ohm at the bench
* temperature.

.include $ROOT/cells/pga_core.spice
.include $ROOT/benches/enables.inc
.param code = 17

* supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

* device under test and PA
xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd 0 pga_core
cpa  outp outn 200f
rpa  outp outn 100

* 100 ohm differential source
vsrc  s1p s1n dc 0 ac 1
vmid  s1n 0 0
rsrcp s1p inp 50
rsrcn s1n inn 50

.control
set wr_singlescale
set wr_vecnames
op
wrdata enables_code17.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 
noise v(outp, outn) vsrc lin 3 1.9e9 2.1e9
setplot noise1
let kelvin = $temp + 273.15
let reference = 4 * 1.380649e-23 * kelvin * 100
let nf = 10 * log10(inoise_spectrum[1]^2 / reference)
echo "nf_db = $&nf"
.endc

.end
