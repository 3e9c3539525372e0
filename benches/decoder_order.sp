* decoder_order -- order of the decoder's outputs on mixed gain changes
* ==============================================================================
* decoder_order.sp -- falling and rising outputs of the decoder, timed
* ==============================================================================
* The decoder alone drives 150 fF on every output. Reset releases at 1 ns and
* the clock rises every 5 ns. Each word is set on a falling clock edge and
* captured on the next rising edge, and four captures change the fine and the
* coarse part in opposite directions:
*
*   edge   word before      word after       fine   coarse
*   10 ns  code 17 state 1  code 9 state 0   down   up      junction_up
*   15 ns  code 9 state 0   code 17 state 1  up     down    junction_down
*   20 ns  code 17 state 1  code 0 state 0   down   up      wide_fine_down
*   25 ns  code 0 state 0   code 17 state 2  up     down    wide_fine_up
*
* Times are from the clock crossing half the supply: the last falling and the
* first rising output at half the supply, their gap, and the last output
* within 10 % of the supply of its final level.

* ------------------------------------------------------------------------------
* Supply, decoder and loads
* ------------------------------------------------------------------------------

vlogic vddd 0 {vddd}

xdec clk rst_n gain0 gain1 gain2 gain3 gain4 att0 att1 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vddd 0 gain_decoder

* Enable lines across the array, as in the flow's constraints
cen0  en0  0 150f
cen1  en1  0 150f
cen2  en2  0 150f
cen3  en3  0 150f
cen4  en4  0 150f
cen5  en5  0 150f
cen6  en6  0 150f
cen7  en7  0 150f
cen8  en8  0 150f
cen9  en9  0 150f
cen10 en10 0 150f
cen11 en11 0 150f
cen12 en12 0 150f
cen13 en13 0 150f
cen14 en14 0 150f
cen15 en15 0 150f
cen16 en16 0 150f
cen17 en17 0 150f
ctap0 tap0 0 150f
ctap1 tap1 0 150f
ctap2 tap2 0 150f

* ------------------------------------------------------------------------------
* Logic sources, 50 ps edges behind 100 ohm
* ------------------------------------------------------------------------------

vclk   clkd   0 pulse(0 {vddd} 4.95n 50p 50p 2.45n 5n)
vrst   rstd   0 pwl(0 0 1n 0 1.05n {vddd})

vgain0 gain0d 0 pwl(0 {vddd} 17.45n {vddd} 17.5n 0 22.45n 0 22.5n {vddd})
vgain1 gain1d 0 0
vgain2 gain2d 0 0
vgain3 gain3d 0 pwl(0 0 7.45n 0 7.5n {vddd} 12.45n {vddd} 12.5n 0)
vgain4 gain4d 0 pwl(0 {vddd} 7.45n {vddd} 7.5n 0 12.45n 0 12.5n {vddd} 17.45n {vddd} 17.5n 0 22.45n 0 22.5n {vddd})
vatt0  att0d  0 pwl(0 {vddd} 7.45n {vddd} 7.5n 0 12.45n 0 12.5n {vddd} 17.45n {vddd} 17.5n 0)
vatt1  att1d  0 pwl(0 0 22.45n 0 22.5n {vddd})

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
save vddd clk en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
tran 2p 30n 0 10p

let half = vddd[0]/2
let low  = 0.1*vddd[0]
let high = 0.9*vddd[0]

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
* Each output's level just before the edge and 4 ns after it says whether it
* falls, rises or holds, so one loop serves every edge. Measures get names of
* their own, because a failed measure keeps an older value.

set fall_names   = ( junction_up_last_fall_ns junction_down_last_fall_ns wide_fine_down_last_fall_ns wide_fine_up_last_fall_ns )
set rise_names   = ( junction_up_first_rise_ns junction_down_first_rise_ns wide_fine_down_first_rise_ns wide_fine_up_first_rise_ns )
set gap_names    = ( junction_up_gap_ns junction_down_gap_ns wide_fine_down_gap_ns wide_fine_up_gap_ns )
set settle_names = ( junction_up_settle_ns junction_down_settle_ns wide_fine_down_settle_ns wide_fine_up_settle_ns )
let gap_min    = 1
let gap_max    = 0
let settle_max = 0
let falls      = 0
let rises      = 0
let index      = 0

foreach edge 2 3 4 5
  let index = index + 1
  meas tran clock$edge when v(clk)=$&half rise=$edge
  let from = clock$edge - 0.1e-9
  let to   = clock$edge + 4e-9
  let last_fall  = 0
  let first_rise = 1
  let settle     = 0
  foreach node en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
    meas tran before_$node$edge find v($node) at=$&from
    meas tran after_$node$edge find v($node) at=$&to
    if (before_$node$edge > half) and (after_$node$edge < half)
      let falls = falls + 1
      meas tran cross_$node$edge when v($node)=$&half fall=1 from=$&from to=$&to
      meas tran done_$node$edge when v($node)=$&low fall=1 from=$&from to=$&to
      if cross_$node$edge > last_fall
        let last_fall = cross_$node$edge
      end
      if done_$node$edge > settle
        let settle = done_$node$edge
      end
    end
    if (before_$node$edge < half) and (after_$node$edge > half)
      let rises = rises + 1
      meas tran cross_$node$edge when v($node)=$&half rise=1 from=$&from to=$&to
      meas tran done_$node$edge when v($node)=$&high rise=1 from=$&from to=$&to
      if cross_$node$edge < first_rise
        let first_rise = cross_$node$edge
      end
      if done_$node$edge > settle
        let settle = done_$node$edge
      end
    end
  end
  let fall_ns   = 1e9*(last_fall - clock$edge)
  let rise_ns   = 1e9*(first_rise - clock$edge)
  let gap_ns    = rise_ns - fall_ns
  let settle_ns = 1e9*(settle - clock$edge)
  echo "$fall_names[$&index] = $&fall_ns"
  echo "$rise_names[$&index] = $&rise_ns"
  echo "$gap_names[$&index] = $&gap_ns"
  echo "$settle_names[$&index] = $&settle_ns"
  if gap_ns < gap_min
    let gap_min = gap_ns
  end
  if gap_ns > gap_max
    let gap_max = gap_ns
  end
  if settle_ns > settle_max
    let settle_max = settle_ns
  end
end

* ------------------------------------------------------------------------------
* Summary
* ------------------------------------------------------------------------------
* The four edges move 29 outputs each way. A decoder stuck in reset would move
* none and leave the gaps at their start values.

echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "settle_max_ns = $&settle_max"
echo "falling_outputs = $&falls"
echo "rising_outputs = $&rises"
.endc

.end
