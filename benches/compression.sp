* compression -- output 1 dB compression at code 17 and 2 GHz
* ==============================================================================
* compression.sp -- stepped-power 2 GHz tone at code 17
* ==============================================================================
* One transient raises the tone in sixteen 1.5 dB steps of 3 ns. The post
* script measures each step over its last 1.5 ns, three whole periods.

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
rpa  outp outn 100

* differential EMF envelope, -27 to -4.5 dBm available
venv envelope 0 pwl(0 0 1.9n 0 2n 0.04000 4.95n 0.04000 5n 0.04754 7.95n 0.04754
+ 8n 0.05650 10.95n 0.05650 11n 0.06715 13.95n 0.06715 14n 0.07981 16.95n 0.07981
+ 17n 0.09485 19.95n 0.09485 20n 0.11274 22.95n 0.11274 23n 0.13399 25.95n 0.13399
+ 26n 0.15924 28.95n 0.15924 29n 0.18926 31.95n 0.18926 32n 0.22494 34.95n 0.22494
+ 35n 0.26734 37.95n 0.26734 38n 0.31773 40.95n 0.31773 41n 0.37762 43.95n 0.37762
+ 44n 0.44881 46.95n 0.44881 47n 0.53341 49.95n 0.53341)

* 100 ohm differential source
bsrcp s1p 0 v = 0.5 * v(envelope) * sin(2 * pi * 2e9 * time)
bsrcn s1n 0 v = -0.5 * v(envelope) * sin(2 * pi * 2e9 * time)
rsrcp s1p inp 50
rsrcn s1n inn 50

.control
set wr_singlescale
set wr_vecnames
op
wrdata enables_code17.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
tran 2p 50n 0 5p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata compression_tran.txt vin vout
echo "tone 2e+09"
let step = 0
while step < 16
  let start = 2e-9 + 3e-9 * step + 1.45e-9
  let stop = 2e-9 + 3e-9 * step + 2.95e-9
  echo "window $&step $&start $&stop"
  let step = step + 1
end
.endc

.end
