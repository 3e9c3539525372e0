* junction -- pga_core at the four levels that join the coarse states, 2 GHz
* ==============================================================================
* junction.sp -- two-port at codes 9 and 17 either side of each junction
* ==============================================================================
* A junction goes from code 17 of state n to code 9 of state n - 1, so state 0
* code 9, state 1 codes 9 and 17, and state 2 code 17 hold both. Three points
* about 2 GHz keep each sample of the mismatch run short.

.include $ROOT/cells/pga_core.spice
.include $ROOT/benches/enables.inc
.param code  = 17
.param state = 0

* supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

* device under test
xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2 vdd 0 pga_core
cpa  outp outn 200f

* ports, 100 ohm differential, both floating like the PA input
vport1 inp  inn  dc 0 ac 1 portnum 1 z0 100
vport2 outp outn dc 0 ac 1 portnum 2 z0 100

.option keepopinfo

.control
set wr_singlescale
set wr_vecnames

let logic = @vlogic[dc]
set states = ( 0 1 1 2 )
foreach kk 09 09 17 17
  set st = $states[1]
  shift states
  alter vtaplevel0 dc = 0
  alter vtaplevel1 dc = 0
  alter vtaplevel2 dc = 0
  alter vtaplevel$st dc = $&logic
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    if $cell <= $kk
      alter vlevel$cell dc = $&logic
    else
      alter vlevel$cell dc = 0
    end
  end
  if $st = 0
    set name = ""
  else
    set name = "state{$st}_"
  end

  sp lin 3 1.9e9 2.1e9
  let one  = 1 + 0 * Y_1_1
  let zero = 0 * Y_1_1

  let v1 = one
  let i1 = Y_1_1
  let v2 = zero
  let i2 = Y_2_1
  wrdata sp_{$name}code{$kk}_port1.txt v1 i1 v2 i2

  let v1 = zero
  let i1 = Y_1_2
  let v2 = one
  let i2 = Y_2_2
  wrdata sp_{$name}code{$kk}_port2.txt v1 i1 v2 i2

  setplot previous
  wrdata enables_{$name}code{$kk}.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
end
.endc

.end
