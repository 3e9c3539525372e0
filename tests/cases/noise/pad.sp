* pad -- matched 3 dB resistive pad in the noise bench's arrangement
* ==============================================================================
* pad.sp -- known noise figure of a passive pad
* ==============================================================================
* A matched pad of power loss L at a physical temperature T has a noise figure
* of 1 + (L - 1) T / 290 K. The test sets .temp; the source is moved to 290 K
* as the noise bench does it, and the load is noiseless.

* 100 ohm differential source
vsrc  s1p s1n dc 0 ac 1
vmid  s1n 0 0
rsrcp s1p inp 50
rsrcn s1n inn 50

* T pad of 3.0103 dB, 100 ohm differential
rap inp mp 8.57864
ran inn mn 8.57864
rsh mp mn  282.843
rbp mp outp 8.57864
rbn mn outn 8.57864

* load
rpa outp outn 100 noisy=0

.control
set wr_singlescale
set wr_vecnames
let offset = 16.85 - $temp
alter rsrcp dtemp = $&offset
alter rsrcn dtemp = $&offset
noise v(outp, outn) vsrc lin 3 1.9e9 2.1e9
setplot noise1
wrdata noise_input.txt inoise_spectrum
.endc

.end
