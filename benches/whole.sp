* whole -- pga with its decoder in transient against each code's .ac gain
* ==============================================================================
* whole.sp -- whole circuit on transistors, six codes at 5 ns
* ==============================================================================
* mode 0 is pga_core with bench enables for the small-signal reference of each
* level; mode 1 is the whole pga, whose decoder steps through gain words 4,
* 17, 0, 31, 9 and 13 and coarse words 0, 1, 0, 2, 3 and 0 on clock edges at
* 3, 8, 13, 18, 23 and 28 ns while a 2 GHz tone runs. Reset is held at the
* operating point, so every flip-flop starts defined.

.param mode = 0
.param code  = 17
.param state = 0

* supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

.if (mode == 0)
.include $ROOT/cells/pga_core.spice
.include $ROOT/benches/enables.inc
xref inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vdd 0 pga_core
vsrcp s1p 0 dc 0 ac 0.5
vsrcn s1n 0 dc 0 ac -0.5
.else
.include $ROOT/cells/pga.spice
xdut inp inn outp outn clk rst_n gain0 gain1 gain2 gain3 gain4 att0 att1 vdd vddd 0 pga

* 2 GHz tone, -20 dBm available
vsrcp s1p 0 dc 0 sin(0 0.0316 2e9)
vsrcn s1n 0 dc 0 sin(0 -0.0316 2e9)

* logic sources, 50 ps edges behind 100 ohm
vclk   clkd   0 pulse(0 {vddd} 2.95n 50p 50p 2.45n 5n)
vrst   rstd   0 pwl(0 0 1n 0 1.05n {vddd})
* gain words 4, 17, 0, 31, 9, 13, changed 1 ns before each edge
vgain0 gain0d 0 pwl(0 0 6.95n 0 7n {vddd} 11.95n {vddd} 12n 0 16.95n 0 17n {vddd} 26.95n {vddd})
vgain1 gain1d 0 pwl(0 0 16.95n 0 17n {vddd} 21.95n {vddd} 22n 0)
vgain2 gain2d 0 pwl(0 {vddd} 6.95n {vddd} 7n 0 16.95n 0 17n {vddd} 21.95n {vddd} 22n 0 26.95n 0 27n {vddd})
vgain3 gain3d 0 pwl(0 0 16.95n 0 17n {vddd} 32n {vddd})
vgain4 gain4d 0 pwl(0 0 6.95n 0 7n {vddd} 11.95n {vddd} 12n 0 16.95n 0 17n {vddd} 21.95n {vddd} 22n 0)
* coarse words 0, 1, 0, 2, 3, 0 on the same edges
vatt0  att0d  0 pwl(0 0 6.95n 0 7n {vddd} 11.95n {vddd} 12n 0 21.95n 0 22n {vddd} 26.95n {vddd} 27n 0)
vatt1  att1d  0 pwl(0 0 16.95n 0 17n {vddd} 26.95n {vddd} 27n 0)
rclk   clkd   clk   100
rrst   rstd   rst_n 100
rgain0 gain0d gain0 100
rgain1 gain1d gain1 100
rgain2 gain2d gain2 100
rgain3 gain3d gain3 100
rgain4 gain4d gain4 100
ratt0  att0d  att0  100
ratt1  att1d  att1  100
.endif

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

* Each ac keeps its own operating point as a plot of its own, so the enables
* are read from it and no separate op is run. The transient is not affected.
.option keepopinfo

.control
set wr_singlescale
set wr_vecnames

* small-signal reference of each level, the windows' states beside their codes
set states = ( 0 1 0 2 2 0 )
foreach kk 04 17 00 17 09 13
  set st = $states[1]
  shift states
  alterparam mode = 0
  alterparam state = $st
  alterparam code = $kk
  reset
  ac lin 3 1.9e9 2.1e9
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)

  if $st = 0
    set name = ""
  else
    set name = "state{$st}_"
  end
  wrdata whole_ref_{$name}code{$kk}.txt vin vout
  * the operating point that the ac kept, the plot before it
  setplot previous
  wrdata enables_{$name}code{$kk}.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
end

* whole circuit
alterparam mode = 1
reset
save inp inn outp outn vsupply#branch vlogic#branch xdut.xcore.vcas xdut.tap0 xdut.tap1 xdut.tap2
* At most 10 ps a step, 50 points a period of 2 GHz. Against 5 ps the
* windows read about 0.015 dB lower at tt and the run takes two thirds
* of the time (design runs on commit 2b33e60).
tran 2p 33n 0 10p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let ivdd = -i(vsupply)
let ivddd = -i(vlogic)
let vcas = v(xdut.xcore.vcas)
let vocm = (v(outp) + v(outn)) / 2
let tap0 = v(xdut.tap0)
let tap1 = v(xdut.tap1)
let tap2 = v(xdut.tap2)
wrdata whole_tran.txt vin vout ivdd ivddd vcas vocm tap0 tap1 tap2
echo "tone 2e+09"
echo "edge 0 3e-09"
echo "edge 1 8e-09"
echo "edge 2 1.3e-08"
echo "edge 3 1.8e-08"
echo "edge 4 2.3e-08"
echo "edge 5 2.8e-08"
echo "window 0 4 5e-09 8e-09"
echo "window 1 17 1e-08 1.3e-08"
echo "window 2 0 1.5e-08 1.8e-08"
echo "window 3 31 2e-08 2.3e-08"
echo "window 4 9 2.5e-08 2.8e-08"
echo "window 5 13 3e-08 3.3e-08"
echo "coarse 0 0"
echo "coarse 1 1"
echo "coarse 2 0"
echo "coarse 3 2"
echo "coarse 4 3"
echo "coarse 5 0"
.endc

.end
