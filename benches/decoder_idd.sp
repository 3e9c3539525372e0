* decoder_idd -- gain decoder supply current, clock running and stopped
* ==============================================================================
* decoder_idd.sp -- vddd current of the decoder on the driver's enables
* ==============================================================================
* The decoder drives pga_core as in the whole bench, with the inputs at rest.
* From 2 to 122 ns the clock runs at 5 ns and the words 4, 17, 0, 31, 9 and
* 13, with coarse words 0, 1, 0, 2, 3 and 0, follow each other every fourth
* edge. From 122 to 242 ns the same words
* come again with one clock pulse each and the clock low in between. Each
* current is the vddd average over its 120 ns window.

.include $ROOT/cells/pga_core.spice

* ------------------------------------------------------------------------------
* Supplies, decoder and core
* ------------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

xdec  clk rst_n gain0 gain1 gain2 gain3 gain4 att0 att1 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vddd 0 gain_decoder
xcore inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vdd 0 pga_core

* PA and 100 ohm differential source at rest
cpa   outp outn 200f
rpa   outp outn 100
rsrcp inp  0    50
rsrcn inn  0    50

* ------------------------------------------------------------------------------
* Logic sources, 50 ps edges behind 100 ohm
* ------------------------------------------------------------------------------
* The running clock gives 24 pulses and stops; the stepping clock then gives
* one pulse 1 ns after each word change. The two sources are in series.

vclkrun  clkd  clkmid pulse(0 {vddd} 2.95n 50p 50p 2.45n 5n 24)
vclkstep clkmid 0     pulse(0 {vddd} 127.95n 50p 50p 2.45n 20n 6)
vrst     rstd  0      pwl(0 0 1n 0 1.05n {vddd})

vgain0 gain0d 0 pwl(0 0 21.95n 0 22n {vddd} 41.95n {vddd} 42n 0 61.95n 0 62n {vddd} 126.95n {vddd} 127n 0 146.95n 0 147n {vddd} 166.95n {vddd} 167n 0 186.95n 0 187n {vddd})
vgain1 gain1d 0 pwl(0 0 61.95n 0 62n {vddd} 81.95n {vddd} 82n 0 186.95n 0 187n {vddd} 206.95n {vddd} 207n 0)
vgain2 gain2d 0 pwl(0 {vddd} 21.95n {vddd} 22n 0 61.95n 0 62n {vddd} 81.95n {vddd} 82n 0 101.95n 0 102n {vddd} 146.95n {vddd} 147n 0 186.95n 0 187n {vddd} 206.95n {vddd} 207n 0 226.95n 0 227n {vddd})
vgain3 gain3d 0 pwl(0 0 61.95n 0 62n {vddd} 126.95n {vddd} 127n 0 186.95n 0 187n {vddd})
vgain4 gain4d 0 pwl(0 0 21.95n 0 22n {vddd} 41.95n {vddd} 42n 0 61.95n 0 62n {vddd} 81.95n {vddd} 82n 0 146.95n 0 147n {vddd} 166.95n {vddd} 167n 0 186.95n 0 187n {vddd} 206.95n {vddd} 207n 0)
vatt0  att0d  0 pwl(0 0 21.95n 0 22n {vddd} 41.95n {vddd} 42n 0 81.95n 0 82n {vddd} 101.95n {vddd} 102n 0 146.95n 0 147n {vddd} 166.95n {vddd} 167n 0 206.95n 0 207n {vddd} 226.95n {vddd} 227n 0)
vatt1  att1d  0 pwl(0 0 61.95n 0 62n {vddd} 101.95n {vddd} 102n 0 186.95n 0 187n {vddd} 226.95n {vddd} 227n 0)

rclk   clkd   clk   100
rrst   rstd   rst_n 100
rgain0 gain0d gain0 100
rgain1 gain1d gain1 100
rgain2 gain2d gain2 100
rgain3 gain3d gain3 100
rgain4 gain4d gain4 100
ratt0  att0d  att0  100
ratt1  att1d  att1  100

.control
save vddd i(vlogic) tap0 tap1 tap2 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17
tran 5p 242n 0 20p

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------

meas tran iclocked avg i(vlogic) from=2n to=122n
meas tran istopped avg i(vlogic) from=122n to=242n
let idd_clocked = -1e6*iclocked
let idd_stopped = -1e6*istopped
echo "idd_clocked_ua = $&idd_clocked"
echo "idd_stopped_ua = $&idd_stopped"

* ------------------------------------------------------------------------------
* Enables at the end of each window
* ------------------------------------------------------------------------------
* Both windows end on code 13, so fourteen enables must be high in each. A
* decoder that never left reset would draw little and read as a good figure.

let half = vddd[0]/2
let high_clocked = 0
let high_stopped = 0
foreach node en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17
  meas tran level_clocked find v($node) at=121n
  meas tran level_stopped find v($node) at=241n
  if level_clocked > half
    let high_clocked = high_clocked + 1
  end
  if level_stopped > half
    let high_stopped = high_stopped + 1
  end
end
echo "enabled_clocked = $&high_clocked"
echo "enabled_stopped = $&high_stopped"

* Both windows end in coarse state 0, so only tap0 may be high.
let taps_clocked = 0
let taps_stopped = 0
foreach node tap0 tap1 tap2
  meas tran tap_clocked find v($node) at=121n
  meas tran tap_stopped find v($node) at=241n
  if tap_clocked > half
    let taps_clocked = taps_clocked + 1
  end
  if tap_stopped > half
    let taps_stopped = taps_stopped + 1
  end
end
meas tran tap0_clocked find v(tap0) at=121n
meas tran tap0_stopped find v(tap0) at=241n
let state0_clocked = (taps_clocked eq 1) and (tap0_clocked gt half)
let state0_stopped = (taps_stopped eq 1) and (tap0_stopped gt half)
echo "state0_clocked = $&state0_clocked"
echo "state0_stopped = $&state0_stopped"
.endc

.end
