* cmfb_loop -- common-mode loop gain by Tian's method, and its settling
* ==============================================================================
* cmfb_loop.sp -- common-mode loop broken at vpg, codes 0 and 17
* ==============================================================================
* pga_core's blocks are wired here as in pga_core, but with the loop opened
* between the error amplifier's output (vpga) and the PMOS gates (vpgb) for
* the probe. A plain break would remove the dominant pole at vpg, so both
* the voltage and the current injection are run.
* mode 1 is a transient through both full-range jumps, 0 to 17 at 5 ns and
* 17 to 0 at 15 ns, with the loop closed by the probe's zero DC source.

.param mode = 0
.param code  = 17
.param state = 0
.param injection = 1

* supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

* core with the loop opened at vpg
xinput inp inn gp gn vgn tap0 tap1 tap2 vdd 0 input_net
xarray gp gn outp outn vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd 0 gm_array
xload  outp outn vpgb vdd 0 load
xcmfb  outp outn vcm vpga nb vdd 0 cmfb
xbias  vgn vcas vcm nb vdd 0 bias

* Tian probe, series source from vpga to vpgb and current into vpgb
vprobe vpga vpgb dc 0 ac {(injection == 1) ? 1 : 0}
iprobe 0 vpgb dc 0 ac {(injection == 2) ? 1 : 0}

.if (mode == 0)
.include $ROOT/benches/enables.inc
.else
* full-range jumps through kit buffers
vjump  jump  0 pwl(0 0 5n 0 5.05n {vddd} 15n {vddd} 15.05n 0)
vlevel0 level0 0 {vddd}
xbuffer0 en0 level0 vddd 0 sg13g2_buf_1
xjump1  en1  jump vddd 0 sg13g2_buf_1
xjump2  en2  jump vddd 0 sg13g2_buf_1
xjump3  en3  jump vddd 0 sg13g2_buf_1
xjump4  en4  jump vddd 0 sg13g2_buf_1
xjump5  en5  jump vddd 0 sg13g2_buf_1
xjump6  en6  jump vddd 0 sg13g2_buf_1
xjump7  en7  jump vddd 0 sg13g2_buf_1
xjump8  en8  jump vddd 0 sg13g2_buf_1
xjump9  en9  jump vddd 0 sg13g2_buf_1
xjump10 en10 jump vddd 0 sg13g2_buf_1
xjump11 en11 jump vddd 0 sg13g2_buf_1
xjump12 en12 jump vddd 0 sg13g2_buf_1
xjump13 en13 jump vddd 0 sg13g2_buf_1
xjump14 en14 jump vddd 0 sg13g2_buf_1
xjump15 en15 jump vddd 0 sg13g2_buf_1
xjump16 en16 jump vddd 0 sg13g2_buf_1
xjump17 en17 jump vddd 0 sg13g2_buf_1
.endif

* PA and 100 ohm differential source
cpa   outp outn 200f
rpa   outp outn 100
rsrcp inp 0 50
rsrcn inn 0 50

.control
set wr_singlescale
set wr_vecnames

* loop gain on both ends of the code range
foreach kk 00 17
  alterparam mode = 0
  alterparam code = $kk
  alterparam injection = 1
  reset
  op
  wrdata enables_code{$kk}.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
  ac dec 20 1e4 1e10
  let va = v(vpga)
  let vb = v(vpgb)
  let iprobe = i(vprobe)
  wrdata tian_code{$kk}_v.txt va vb iprobe
  alterparam injection = 2
  reset
  ac dec 20 1e4 1e10
  let va = v(vpga)
  let vb = v(vpgb)
  let iprobe = i(vprobe)
  wrdata tian_code{$kk}_i.txt va vb iprobe
end

* common-mode settling after both full-range jumps
alterparam mode = 1
alterparam injection = 0
reset
tran 5p 25n 0 20p
let vocm = (v(outp) + v(outn)) / 2
meas tran final_up find vocm at=14.9n
meas tran early_up find vocm at=6.5n
meas tran final_down find vocm at=24.9n
meas tran early_down find vocm at=16.5n
let settle_up = 1e3 * (early_up - final_up)
let settle_down = 1e3 * (early_down - final_down)
echo "vocm_settle_up_mv = $&settle_up"
echo "vocm_settle_down_mv = $&settle_down"
.endc

.end
