* sparam -- differential S-parameters of pga_core on every code
* ==============================================================================
* sparam.sp -- two-port S-parameters, 0.1 to 10 GHz, every code
* ==============================================================================
* Each code is run twice, driving port 1 and then port 2 from 100 ohm
* differential, and the post script forms S from the port voltages and
* currents. The PA's 200 fF sits across the outputs inside the two-port.

.include $ROOT/cells/pga_core.spice
.include $ROOT/benches/enables.inc
.param code = 17

* supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

* device under test
xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 vdd 0 pga_core
cpa  outp outn 200f

* port 1, 100 ohm differential
vsrc1p s1p 0 dc 0 ac 0.5
vsrc1n s1n 0 dc 0 ac -0.5
rsrc1p s1p a1p 50
rsrc1n s1n a1n 50
vprb1p a1p inp 0
vprb1n a1n inn 0

* port 2, 100 ohm differential, floating like the PA input
vprb2p a2p outp 0
vprb2n a2n outn 0
rsrc2  a2p s2 100
vsrc2  s2 a2n dc 0 ac 0

* Each ac keeps its own operating point as a plot of its own, so the enables
* are read from it and no separate op is run.
.option keepopinfo

.control
set wr_singlescale
set wr_vecnames

* Codes and ports are changed with alter on the bench's level and port
* sources, because a reset to take a new parameter costs as much as the
* operating point itself.
let logic = @vlogic[dc]
foreach kk 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17
  * enable levels of the code
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    if $cell <= $kk
      alter vlevel$cell dc = $&logic
    else
      alter vlevel$cell dc = 0
    end
  end

  * port 1
  alter vsrc1p ac = 0.5
  alter vsrc1n ac = -0.5
  alter vsrc2 ac = 0
  ac dec 40 1e8 1e10
  let v1 = v(inp) - v(inn)
  let i1 = (i(vprb1p) - i(vprb1n)) / 2
  let v2 = v(outp) - v(outn)
  let i2 = (i(vprb2p) - i(vprb2n)) / 2
  wrdata sp_code{$kk}_port1.txt v1 i1 v2 i2

  * port 2
  alter vsrc1p ac = 0
  alter vsrc1n ac = 0
  alter vsrc2 ac = 1
  ac dec 40 1e8 1e10
  let v1 = v(inp) - v(inn)
  let i1 = (i(vprb1p) - i(vprb1n)) / 2
  let v2 = v(outp) - v(outn)
  let i2 = (i(vprb2p) - i(vprb2n)) / 2
  wrdata sp_code{$kk}_port2.txt v1 i1 v2 i2

  * the operating point that the last ac kept, the plot before it
  setplot previous
  wrdata enables_code{$kk}.txt en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17
end
.endc

.end
