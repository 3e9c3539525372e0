* vcas_loop -- vcas buffer loop gain by Tian's method
* ==============================================================================
* vcas_loop.sp -- vcas buffer loop broken between its output and vcas
* ==============================================================================
* A second cascode_bias, biased from the bias instance, has its drive
* output opened from its vcas net for the probe. A plain break there would
* remove the 48 pF pole, so both the voltage and the current injection are
* run.

.param injection = 1

vdd  vdd  0    {vdd}
xdut vgn  vcas vcm nb vdd 0 bias
xcas vgnb vcasb drive xdut.lp xdut.vref xdut.pg nb vdd 0 cascode_bias

* Tian probe, series source from drive to vcasb and current into vcasb
vprobe drive vcasb dc 0 ac {(injection == 1) ? 1 : 0}
iprobe 0     vcasb dc 0 ac {(injection == 2) ? 1 : 0}

* loads
* vcasb carries the array's cascode gates, and vgnb the gate resistors and
* gates of both input sides, as vcas and vgn do in the core.
cvcb vcasb 0   2p
rgpb vgnb  gpb 5k
rgnb vgnb  gnb 5k
cgpb gpb   0   1p
cgnb gnb   0   1p
cvc  vcas  0   2p
rgp  vgn   gp  5k
cgp  gp    0   2p
xnb  vdd   nb  0  0  sg13_lv_nmos w=2u l=1u ng=1
rcm  vcm   0   20k

.nodeset v(xdut.pg)=0.6 v(nb)=0.5

.control
set wr_singlescale
set wr_vecnames

op
let offset = 1000*(v(vcasb) - v(vcas))
echo "vcas_copy_offset_mv = $&offset"

alterparam injection = 1
reset
ac dec 20 1e3 1e10
let va = v(drive)
let vb = v(vcasb)
let iprobe = i(vprobe)
wrdata tian_v.txt va vb iprobe

alterparam injection = 2
reset
ac dec 20 1e3 1e10
let va = v(drive)
let vb = v(vcasb)
let iprobe = i(vprobe)
wrdata tian_i.txt va vb iprobe
.endc

.end
