* model reference -- pga_core in .ac, every code in state 0, codes 9 and 17 in states 1 and 2
* ==============================================================================
* reference.sp -- transistor gain for the model's agreement
* ==============================================================================
* Port 2 is the PA itself, so S21 is twice the output over the source EMF.
* The operating point of code 17 is echoed for the block decks.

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

* 100 ohm differential source, 1 V EMF
vsrcp s1p 0 dc 0 ac 0.5
vsrcn s1n 0 dc 0 ac -0.5
rsrcp s1p inp 50
rsrcn s1n inn 50

* Each ac keeps its own operating point as a plot of its own, so the enables
* and the operating point of code 17 are read from it and no separate op is
* run. Code 17 comes last, so its operating point is the current plot after
* the loop.
.option keepopinfo

.control
set wr_singlescale
set wr_vecnames

* Codes and coarse states are changed with alter on the bench's level
* sources, because a reset to take a new parameter costs as much as the
* operating point itself.
let logic = @vlogic[dc]

* codes 9 and 17 in coarse states 1 and 2
foreach st 1 2
  alter vtaplevel0 dc = 0
  alter vtaplevel1 dc = 0
  alter vtaplevel2 dc = 0
  alter vtaplevel$st dc = $&logic
  foreach kk 09 17
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
      if $cell <= $kk
        alter vlevel$cell dc = $&logic
      else
        alter vlevel$cell dc = 0
      end
    end
    ac lin 9 1.6e9 2.4e9
    let s21 = 2 * (v(outp) - v(outn))
    wrdata reference_state{$st}_code{$kk}.txt s21
    setplot previous
    wrdata enables_state{$st}_code{$kk}.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
  end
end

* gain of every code in state 0
alter vtaplevel0 dc = $&logic
alter vtaplevel1 dc = 0
alter vtaplevel2 dc = 0
foreach kk 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    if $cell <= $kk
      alter vlevel$cell dc = $&logic
    else
      alter vlevel$cell dc = 0
    end
  end
  ac lin 9 1.6e9 2.4e9
  let s21 = 2 * (v(outp) - v(outn))
  wrdata reference_code{$kk}.txt s21
  setplot previous
  wrdata enables_code{$kk}.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
end

* operating point at code 17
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
.endc

.end
