* sparam -- differential S-parameters of pga_core on every code and coarse state
* ==============================================================================
* sparam.sp -- two-port S-parameters, 0.1 to 10 GHz, every code
* ==============================================================================
* Each code is one sp analysis with 100 ohm differential ports, and the post
* script forms S from the admittance matrix. The PA's 200 fF sits across the
* outputs inside the two-port. Every code runs in coarse state 0, and codes 9
* and 17 run again in states 1 and 2.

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

* Each sp keeps its own operating point as a plot of its own, so the enables
* are read from it and no separate op is run.
.option keepopinfo

.control
set wr_singlescale
set wr_vecnames

* Codes are changed with alter on the bench's level sources, because a reset
* to take a new parameter costs as much as the operating point itself.
let logic = @vlogic[dc]
foreach st 0 1 2
  alter vtaplevel0 dc = 0
  alter vtaplevel1 dc = 0
  alter vtaplevel2 dc = 0
  alter vtaplevel$st dc = $&logic
  if $st = 0
    set name = ""
  else
    set name = "state{$st}_"
  end

  * every code in state 0, codes 9 and 17 in the others
  foreach kk 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17
    let taken = ($st eq 0) or ($kk eq 9) or ($kk eq 17)
    if taken
      * enable levels of the code
      foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
        if $cell <= $kk
          alter vlevel$cell dc = $&logic
        else
          alter vlevel$cell dc = 0
        end
      end

      * One sp solves both ports on one operating point. Its Y columns are
      * written as the two excitations of the post script: 1 V on one port
      * with the other shorted, and the currents flowing into both.
      sp dec 40 1e8 1e10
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

      * the operating point that the last sp kept, the plot before it
      setplot previous
      wrdata enables_{$name}code{$kk}.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 tap0 tap1 tap2
    end
  end
end
.endc

.end
