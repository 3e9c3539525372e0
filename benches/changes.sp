* changes -- pga with its decoder through two junctions and a mixed change
* ==============================================================================
* changes.sp -- envelope through gain changes, pga on transistors
* ==============================================================================
* Reset gives code 0 in state 2 at the operating point. Clock edges at 1, 4, 9
* and 14 ns load code 17 of state 1, code 9 of state 0 (the junction upward),
* code 17 of state 1 again (the junction downward) and code 0 of state 0, a
* change whose coarse part raises the gain by 13.5 dB while its fine part
* lowers it by 25.5 dB.

* supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

.include $ROOT/cells/pga_core.spice
.include $ROOT/cells/pga.spice
xdut inp inn outp outn clk rst_n gain0 gain1 gain2 gain3 gain4 att0 att1 vdd vddd 0 pga

* 2 GHz tone, -20 dBm available
vsrcp s1p 0 dc 0 sin(0 0.0316 2e9)
vsrcn s1n 0 dc 0 sin(0 -0.0316 2e9)

* logic sources, 50 ps edges behind 100 ohm
vclk   clkd   0 pwl(0 0 0.975n 0 1.025n {vddd} 2.475n {vddd} 2.525n 0
+                   3.975n 0 4.025n {vddd} 5.475n {vddd} 5.525n 0
+                   8.975n 0 9.025n {vddd} 10.475n {vddd} 10.525n 0
+                   13.975n 0 14.025n {vddd} 15.475n {vddd} 15.525n 0)
vrst   rstd   0 pwl(0 0 0.3n 0 0.35n {vddd})
* gain words 17, 9, 17, 0 and coarse words 1, 0, 1, 0, each set 0.5 ns or
* more before its edge, with word 4 through reset as in the whole bench
vgain0 gain0d 0 pwl(0 0 0.45n 0 0.5n {vddd} 13.45n {vddd} 13.5n 0)
vgain1 gain1d 0 pwl(0 0)
vgain2 gain2d 0 pwl(0 {vddd} 0.45n {vddd} 0.5n 0)
vgain3 gain3d 0 pwl(0 0 2.95n 0 3n {vddd} 7.95n {vddd} 8n 0)
vgain4 gain4d 0 pwl(0 0 0.45n 0 0.5n {vddd} 2.95n {vddd} 3n 0 7.95n 0 8n {vddd} 12.95n {vddd} 13n 0)
vatt0  att0d  0 pwl(0 0 0.45n 0 0.5n {vddd} 2.95n {vddd} 3n 0 7.95n 0 8n {vddd} 12.95n {vddd} 13n 0)
vatt1  att1d  0 pwl(0 0)
rclk   clkd   clk   100
rrst   rstd   rst_n 100
rgain0 gain0d gain0 100
rgain1 gain1d gain1 100
rgain2 gain2d gain2 100
rgain3 gain3d gain3 100
rgain4 gain4d gain4 100
ratt0  att0d  att0  100
ratt1  att1d  att1  100

* PA and 100 ohm differential source
cpa   outp outn 200f
rpa   outp outn 100
rsrcp s1p inp 50
rsrcn s1n inn 50

* With the decoder's flip-flops and delay stages in the circuit, the
* operating point at ss_cold fails by gmin stepping, source stepping and the
* transient fallback alike. A 1 Tohm shunt on every node, far below any
* device's leakage, lets dynamic gmin stepping converge.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn xdut.tap0 xdut.tap1 xdut.tap2 xdut.en9 xdut.en17
* At most 10 ps a step, 50 points a period of 2 GHz. Against 5 ps the
* windows read about 0.015 dB lower at tt and the run takes two thirds
* of the time (design runs on commit 2b33e60).
tran 2p 19n 0 10p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let tap0 = v(xdut.tap0)
let tap1 = v(xdut.tap1)
let tap2 = v(xdut.tap2)
let en9 = v(xdut.en9)
let en17 = v(xdut.en17)
wrdata changes_tran.txt vin vout tap0 tap1 tap2 en9 en17
echo "tone 2e+09"
echo "edge 0 1e-09"
echo "edge 1 4e-09"
echo "edge 2 9e-09"
echo "edge 3 1.4e-08"
echo "window 0 17 1e-09 4e-09"
echo "window 1 9 4e-09 9e-09"
echo "window 2 17 9e-09 1.4e-08"
echo "window 3 0 1.4e-08 1.9e-08"
echo "coarse 0 1"
echo "coarse 1 0"
echo "coarse 2 1"
echo "coarse 3 0"
.endc

.end
