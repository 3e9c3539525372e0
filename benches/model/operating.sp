* model operating point -- pga_core at code 17 in state 0
* ==============================================================================
* operating.sp -- bias of the block decks, without the gain reference
* ==============================================================================

.include $ROOT/cells/pga_core.spice
.include $ROOT/benches/enables.inc
.param code  = 17
.param state = 0

* supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

* device under test, PA and source
xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vdd 0 pga_core
cpa   outp outn 200f
rpa   outp outn 100
rsrcp inp 0 50
rsrcn inn 0 50

* The ac keeps its operating point as a plot of its own, from which the
* enables are written; a plain op plot writes no rows.
.option keepopinfo

.control
set wr_singlescale
set wr_vecnames
ac lin 1 2e9 2e9
setplot previous
let vgn_op = v(xdut.vgn)
let gate_op = (v(xdut.gp) + v(xdut.gn)) / 2
let out_op = (v(outp) + v(outn)) / 2
let vcas_op = v(xdut.vcas)
let vpg_op = v(xdut.vpg)
let vcm_op = v(xdut.vcm)
let nb_op = v(xdut.nb)
echo "op vgn $&vgn_op"
echo "op gate $&gate_op"
echo "op out $&out_op"
echo "op vcas $&vcas_op"
echo "op vpg $&vpg_op"
echo "op vcm $&vcm_op"
echo "op nb $&nb_op"
wrdata enables_code17.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
.endc

.end
