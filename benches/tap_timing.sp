* tap_timing -- break-before-make timing of the tap switches on pga_core
* ==============================================================================
* tap_timing.sp -- tap path edges and envelopes through coarse changes
* ==============================================================================
* pga_core at code 17 steps through the coarse states 0 1 2 1 0 2 0, one
* change every 6 ns, with a 2 GHz tone at -20 dBm from a 100 ohm differential
* source into the PA load. Each change prints, from the fall of the outgoing
* select, when the outgoing series gates are below threshold, when the
* incoming ones are above it and when the outgoing shunt is on, and then the
* envelopes of the pin and of the output through the first 5 ns.

.include $ROOT/cells/pga_core.spice

* -20 dBm available from 100 ohm, half on each side
.param amplitude = {sqrt(8 * 0.01m * 100) / 2}

* ------------------------------------------------------------------------------
* Supplies and core
* ------------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

xcore inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vdd 0 pga_core

* PA load
rpa outp outn 100
cpa outp outn 200f

* 100 ohm differential source, balanced about ground
vsrcp srcp 0 dc 0 sin(0 {amplitude} 2e9)
vsrcn srcn 0 dc 0 sin(0 {-amplitude} 2e9)
rsrcp srcp inp 50
rsrcn srcn inn 50

* ------------------------------------------------------------------------------
* Enables of code 17 and tap selects
* ------------------------------------------------------------------------------
* Selects change together with 30 ps edges ahead of the kit buffers, so an
* incoming select may rise as soon as the outgoing one falls.

vlevel level 0 {vddd}
xbuffer0  en0  level vddd 0 sg13g2_buf_1
xbuffer1  en1  level vddd 0 sg13g2_buf_1
xbuffer2  en2  level vddd 0 sg13g2_buf_1
xbuffer3  en3  level vddd 0 sg13g2_buf_1
xbuffer4  en4  level vddd 0 sg13g2_buf_1
xbuffer5  en5  level vddd 0 sg13g2_buf_1
xbuffer6  en6  level vddd 0 sg13g2_buf_1
xbuffer7  en7  level vddd 0 sg13g2_buf_1
xbuffer8  en8  level vddd 0 sg13g2_buf_1
xbuffer9  en9  level vddd 0 sg13g2_buf_1
xbuffer10 en10 level vddd 0 sg13g2_buf_1
xbuffer11 en11 level vddd 0 sg13g2_buf_1
xbuffer12 en12 level vddd 0 sg13g2_buf_1
xbuffer13 en13 level vddd 0 sg13g2_buf_1
xbuffer14 en14 level vddd 0 sg13g2_buf_1
xbuffer15 en15 level vddd 0 sg13g2_buf_1
xbuffer16 en16 level vddd 0 sg13g2_buf_1
xbuffer17 en17 level vddd 0 sg13g2_buf_1

* states 0 1 2 1 0 2 0 from 0, 4, 10, 16, 22, 28 and 34 ns
vtaplevel0 taplevel0 0 pwl(0 {vddd} 4n {vddd} 4.03n 0 22n 0 22.03n {vddd} 28n {vddd} 28.03n 0 34n 0 34.03n {vddd})
vtaplevel1 taplevel1 0 pwl(0 0 4n 0 4.03n {vddd} 10n {vddd} 10.03n 0 16n 0 16.03n {vddd} 22n {vddd} 22.03n 0)
vtaplevel2 taplevel2 0 pwl(0 0 10n 0 10.03n {vddd} 16n {vddd} 16.03n 0 28n 0 28.03n {vddd} 34n {vddd} 34.03n 0)
xtapbuffer0 tap0 taplevel0 vddd 0 sg13g2_buf_1
xtapbuffer1 tap1 taplevel1 vddd 0 sg13g2_buf_1
xtapbuffer2 tap2 taplevel2 vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Threshold reference
* ------------------------------------------------------------------------------
* A series switch with its source on vss and 10 mV across it gives the
* corner's threshold, at which one switch is about 150 to 200 ohm.

vrefd refd 0 10m
vrefg refg 0 0.5
xref  refd refg 0 0 sg13_lv_nmos w=250u l=0.13u ng=25

.control
op
let vth = @n.xref.nsg13_lv_nmos[vth]
set level = "$&vth"
echo "threshold_v = $level"

save inp inn outp outn tap0 tap1 tap2
+ xcore.xinput.xtap0.xpath0.g1p xcore.xinput.xtap0.xpath0.g2p xcore.xinput.xtap0.xpath0.g1n xcore.xinput.xtap0.xpath0.g2n xcore.xinput.xtap0.xpath0.shunt
+ xcore.xinput.xtap0.xpath1.g1p xcore.xinput.xtap0.xpath1.g2p xcore.xinput.xtap0.xpath1.g1n xcore.xinput.xtap0.xpath1.g2n xcore.xinput.xtap0.xpath1.shunt
+ xcore.xinput.xtap0.xpath2.g1p xcore.xinput.xtap0.xpath2.g2p xcore.xinput.xtap0.xpath2.g1n xcore.xinput.xtap0.xpath2.g2n xcore.xinput.xtap0.xpath2.shunt
tran 5p 40n 0 5p

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
* Times are from the outgoing select's fall through half of vddd. The break
* is the last of the four outgoing series gates below threshold, the make
* the first incoming one above it. A two-argument max is written through mag.

let half = @vlogic[dc] / 2
let spacing = 6n
let edge = 4n - spacing
let gapmin = 1
let leadmin = 1
set previous = 0
foreach next 1 2 1 0 2 0
  let edge = edge + spacing
  let start = edge - 0.1n
  set name = from{$previous}to{$next}
  set out = xcore.xinput.xtap0.xpath$previous
  set in = xcore.xinput.xtap0.xpath$next
  meas tran sel_$name when v(tap$previous)=$&half fall=1 from=$&start
  foreach gate g1p g2p g1n g2n
    meas tran off_{$name}_{$gate} when v({$out}.{$gate})=$level fall=1 from=$&start
    meas tran on_{$name}_{$gate} when v({$in}.{$gate})=$level rise=1 from=$&start
  end
  meas tran shunt_$name when v({$out}.shunt)=$level rise=1 from=$&start
  let offp = (off_{$name}_g1p + off_{$name}_g2p + mag(off_{$name}_g1p - off_{$name}_g2p)) / 2
  let offn = (off_{$name}_g1n + off_{$name}_g2n + mag(off_{$name}_g1n - off_{$name}_g2n)) / 2
  let onp = (on_{$name}_g1p + on_{$name}_g2p - mag(on_{$name}_g1p - on_{$name}_g2p)) / 2
  let onn = (on_{$name}_g1n + on_{$name}_g2n - mag(on_{$name}_g1n - on_{$name}_g2n)) / 2
  let opened = (offp + offn + mag(offp - offn)) / 2 - sel_$name
  let closed = (onp + onn - mag(onp - onn)) / 2 - sel_$name
  let shunted = shunt_$name - sel_$name
  let gap = closed - opened
  let lead = shunted - opened
  let gapmin = (gapmin + gap - mag(gapmin - gap)) / 2
  let leadmin = (leadmin + lead - mag(leadmin - lead)) / 2
  let opened = opened * 1e9
  let closed = closed * 1e9
  let gap = gap * 1e9
  let lead = lead * 1e9
  echo "break_{$name}_ns = $&opened"
  echo "make_{$name}_ns = $&closed"
  echo "gap_{$name}_ns = $&gap"
  echo "shunt_lead_{$name}_ns = $&lead"
  set previous = $next
end
let gapmin = gapmin * 1e9
let leadmin = leadmin * 1e9
echo "gap_min_ns = $&gapmin"
echo "shunt_lead_min_ns = $&leadmin"

* ------------------------------------------------------------------------------
* Envelopes
* ------------------------------------------------------------------------------
* Each window is one tone period, projected on sine and cosine through the
* running integral, and slid by one 5 ps point. A change is read in the
* windows from 0.4 ns before its edge to the one ending 5 ns after it,
* against the windows that end at the edge and 6 ns after it. The pin's
* level differs by about 0.9 dB between state 0 and the others, so its
* departure is counted outside the span of the two levels. Settling is the
* output's largest distance from its final level in the windows that start
* 2 ns or more after the edge.

linearize inp inn outp outn
let tone = 2e9
let spacing = 6n
let period = 1 / tone
let points = length(time)
let span = floor(period / 5p + 0.5)
let last = points - 1
let head = points - span - 1
let phase = 2 * pi * tone * time
let pin = v(inp) - v(inn)
let pout = v(outp) - v(outn)
let pinsine = integ(pin * sin(phase))
let pincosine = integ(pin * cos(phase))
let poutsine = integ(pout * sin(phase))
let poutcosine = integ(pout * cos(phase))
let pindb = 10 * log10((pinsine[span,last] - pinsine[0,head])^2 + (pincosine[span,last] - pincosine[0,head])^2)
let poutdb = 10 * log10((poutsine[span,last] - poutsine[0,head])^2 + (poutcosine[span,last] - poutcosine[0,head])^2)

let edge = 4n - spacing
let pinmax = 0
let overshootmax = -100
let settlingmax = 0
foreach name from0to1 from1to2 from2to1 from1to0 from0to2 from2to0
  let edge = edge + spacing
  let before = floor((edge - period) / 5p + 0.5)
  let after = floor((edge + spacing - period) / 5p + 0.5)
  let opening = floor((edge - 0.4n) / 5p + 0.5)
  let closing = floor((edge + 5n - period) / 5p + 0.5)
  let pinhigh = (pindb[before] + pindb[after] + mag(pindb[before] - pindb[after])) / 2
  let pinlow = (pindb[before] + pindb[after] - mag(pindb[before] - pindb[after])) / 2
  let pinrise = vecmax(pindb[opening,closing]) - pinhigh
  let pinfall = pinlow - vecmin(pindb[opening,closing])
  let departure = (pinrise + pinfall + mag(pinrise - pinfall)) / 2
  let departure = (departure + mag(departure)) / 2
  let outhigh = (poutdb[before] + poutdb[after] + mag(poutdb[before] - poutdb[after])) / 2
  let outlow = (poutdb[before] + poutdb[after] - mag(poutdb[before] - poutdb[after])) / 2
  let overshoot = vecmax(poutdb[opening,closing]) - outhigh
  let dip = outlow - vecmin(poutdb[opening,closing])
  let settle = floor((edge + 2n) / 5p + 0.5)
  let settling = vecmax(mag(poutdb[settle,closing] - poutdb[after]))
  let pinstep = pindb[after] - pindb[before]
  let pinmax = (pinmax + departure + mag(pinmax - departure)) / 2
  let overshootmax = (overshootmax + overshoot + mag(overshootmax - overshoot)) / 2
  let settlingmax = (settlingmax + settling + mag(settlingmax - settling)) / 2
  echo "pin_departure_{$name}_db = $&departure"
  echo "output_overshoot_{$name}_db = $&overshoot"
  echo "output_dip_{$name}_db = $&dip"
  echo "output_settling_{$name}_db = $&settling"
  echo "pin_step_{$name}_db = $&pinstep"
end
echo "pin_departure_max_db = $&pinmax"
echo "output_overshoot_max_db = $&overshootmax"
echo "output_settling_max_db = $&settlingmax"
.endc

.end
