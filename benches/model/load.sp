* model load -- load and common-mode sense at the operating point
* ==============================================================================
* load.sp -- output admittance, noise and DC curve of load and cmfb
* ==============================================================================
* vpg is held at its operating point, so the error amplifier's output is left
* open; the loop acts on the common mode only and the model is differential.

.param acout = 1

* supplies and bias
vsupply vdd  0 {vdd}
vpgb    vpg  0 {vpg_op}
vcmb    vcm  0 {vcm_op}
vnbb    nb   0 {nb_op}

* blocks under test
xload outp outn vpg vdd 0 load
xcmfb outp outn vcm amp nb vdd 0 cmfb

* differential output drive through the meters
vso so 0 dc 0 ac {acout}
bop xp 0 v = out_op + v(so) / 2
bon xn 0 v = out_op - v(so) / 2
vmp xp mp 0
vmn xn mn 0
rmp mp outp 1 noisy=0
rmn mn outn 1 noisy=0

.control
set wr_singlescale
set wr_vecnames
op
ac lin 9 1.6e9 2.4e9
let vo = v(outp) - v(outn)
let io = (i(vmp) - i(vmn)) / 2
wrdata load_output.txt vo io
noise v(outp, outn) vso lin 3 1.9e9 2.1e9
setplot previous
wrdata load_noise.txt onoise_spectrum
dc vso -1 1 0.015625
let vo = v(outp) - v(outn)
let io = (i(vmp) - i(vmn)) / 2
wrdata load_dc.txt vo io
.endc

.end
