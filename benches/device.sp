* device figures of the input, cascode and load transistors
* ==============================================================================
* device.sp -- gm/Id, gm, fT, Cgg and Cdd of the core devices
* ==============================================================================
* Each device's gate voltage is found by bisection on the operating point
* until the drain current meets the density, then a 2 GHz .ac drives the gate
* (gm from the drain current, Cgg from the gate current) and then the drain
* (gds, Cdd), and fT is gm/(2 pi Cgg).

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------
* Ten fingers each, so the drain junctions are shared as in the array.

* input finger, 1 um
vdin din 0   dc 0.35 ac 0
vgin gin 0   dc 0.5  ac 0
xin  din gin 0   0   sg13_lv_nmos w=10u l=0.13u ng=10

* cascode, 0.42 um, source at the input's drain so the body effect is real
vdcs dcs 0   dc 0.65 ac 0
vgcs gcs 0   dc 0.85 ac 0
vscs scs 0   dc 0.35
xcs  dcs gcs scs 0   sg13_lv_nmos w=4.2u l=0.13u ng=10

* load source, 10 um fingers at 0.3 um
vsup vdd 0   dc {vdd}
vdld dld 0   dc {vdd - 0.45} ac 0
vgld gld 0   dc {vdd - 0.6} ac 0
xld  dld gld vdd vdd sg13_lv_pmos w=100u l=0.3u ng=10

.control
let w = 2 * pi * 2e9

* ------------------------------------------------------------------------------
* Input finger
* ------------------------------------------------------------------------------
* Scalars go through string variables because every analysis opens a new
* plot and hides the vectors made in the one before.
foreach density 10 15 18 26 31 40
  let target = $density * 1e-6 * 10
  set target_value = "$&target"
  set low = 0.1
  set high = 1.2
  repeat 40
    let vmid = ($low + $high) / 2
    alter vgin dc = vmid
    op
    if -i(vdin) > $target_value
      set high = "$&vmid"
    else
      set low = "$&vmid"
    end
  end
  let vgs = ($low + $high) / 2
  set vgs_value = "$&vgs"
  alter vgin dc = vgs
  op
  let id = -i(vdin)
  set id_value = "$&id"

  alter @vgin[acmag] = 1
  alter @vdin[acmag] = 0
  ac lin 1 2e9 2e9
  let gm = real(-i(vdin))
  let cgg = imag(-i(vgin)) / w
  set gm_value = "$&gm"
  set cgg_value = "$&cgg"
  alter @vgin[acmag] = 0
  alter @vdin[acmag] = 1
  ac lin 1 2e9 2e9
  let gds = real(-i(vdin))
  let cdd = imag(-i(vdin)) / w
  alter @vdin[acmag] = 0

  let vgs = $vgs_value
  let gm_id = $gm_value / $id_value
  let gm_um = $gm_value / 10 * 1e6
  let gds_um = gds / 10 * 1e6
  let ft = $gm_value / (2 * pi * $cgg_value) / 1e9
  let cgg_um = $cgg_value / 10 * 1e15
  let cdd_um = cdd / 10 * 1e15
  echo "nmos_vgs_v_{$density} = $&vgs"
  echo "nmos_gm_id_{$density} = $&gm_id"
  echo "nmos_gm_us_per_um_{$density} = $&gm_um"
  echo "nmos_gds_us_per_um_{$density} = $&gds_um"
  echo "nmos_ft_ghz_{$density} = $&ft"
  echo "nmos_cgg_ff_per_um_{$density} = $&cgg_um"
  echo "nmos_cdd_ff_per_um_{$density} = $&cdd_um"
end

* ------------------------------------------------------------------------------
* Cascode
* ------------------------------------------------------------------------------
* Run at the input's densities per um of its own width, and at 21 uA/um,
* which is half an 18 uA input finger in each of the two conducting cascodes.
foreach density 10 15 18 21 26 31 40
  let target = $density * 1e-6 * 4.2
  set target_value = "$&target"
  set low = 0.35
  set high = 1.5
  repeat 40
    let vmid = ($low + $high) / 2
    alter vgcs dc = vmid
    op
    if -i(vdcs) > $target_value
      set high = "$&vmid"
    else
      set low = "$&vmid"
    end
  end
  let vg = ($low + $high) / 2
  let vgs = vg - 0.35
  set vgs_value = "$&vgs"
  alter vgcs dc = vg
  op
  let id = -i(vdcs)
  set id_value = "$&id"

  alter @vgcs[acmag] = 1
  alter @vdcs[acmag] = 0
  ac lin 1 2e9 2e9
  let gm = real(-i(vdcs))
  let cgg = imag(-i(vgcs)) / w
  set gm_value = "$&gm"
  set cgg_value = "$&cgg"
  alter @vgcs[acmag] = 0
  alter @vdcs[acmag] = 1
  ac lin 1 2e9 2e9
  let gds = real(-i(vdcs))
  let cdd = imag(-i(vdcs)) / w
  alter @vdcs[acmag] = 0

  let vgs = $vgs_value
  let gm_id = $gm_value / $id_value
  let gm_um = $gm_value / 4.2 * 1e6
  let gds_um = gds / 4.2 * 1e6
  let ft = $gm_value / (2 * pi * $cgg_value) / 1e9
  let cgg_um = $cgg_value / 4.2 * 1e15
  let cdd_um = cdd / 4.2 * 1e15
  echo "cascode_vgs_v_{$density} = $&vgs"
  echo "cascode_gm_id_{$density} = $&gm_id"
  echo "cascode_gm_us_per_um_{$density} = $&gm_um"
  echo "cascode_gds_us_per_um_{$density} = $&gds_um"
  echo "cascode_ft_ghz_{$density} = $&ft"
  echo "cascode_cgg_ff_per_um_{$density} = $&cgg_um"
  echo "cascode_cdd_ff_per_um_{$density} = $&cdd_um"
end

* ------------------------------------------------------------------------------
* Load source
* ------------------------------------------------------------------------------
op
let vsupply = v(vdd)
set supply_value = "$&vsupply"
set low = 0.2
set high = 1.2
repeat 40
  let vmid = ($low + $high) / 2
  let vgate = $supply_value - vmid
  alter vgld dc = vgate
  op
  if i(vdld) > 1e-3
    set high = "$&vmid"
  else
    set low = "$&vmid"
  end
end
let vsg = ($low + $high) / 2
set vsg_value = "$&vsg"
let vgate = $supply_value - vsg
alter vgld dc = vgate
op
let id = i(vdld)
set id_value = "$&id"

alter @vgld[acmag] = 1
alter @vdld[acmag] = 0
ac lin 1 2e9 2e9
let gm = real(-i(vdld))
let cgg = imag(-i(vgld)) / w
set gm_value = "$&gm"
set cgg_value = "$&cgg"
alter @vgld[acmag] = 0
alter @vdld[acmag] = 1
ac lin 1 2e9 2e9
let gds = real(-i(vdld))
let cdd = imag(-i(vdld)) / w

let vsg = $vsg_value
let gm_id = $gm_value / $id_value
let gm_um = $gm_value / 100 * 1e6
let gds_um = gds / 100 * 1e6
let ft = $gm_value / (2 * pi * $cgg_value) / 1e9
let cgg_um = $cgg_value / 100 * 1e15
let cdd_um = cdd / 100 * 1e15
echo "pmos_vsg_v_10 = $&vsg"
echo "pmos_gm_id_10 = $&gm_id"
echo "pmos_gm_us_per_um_10 = $&gm_um"
echo "pmos_gds_us_per_um_10 = $&gds_um"
echo "pmos_ft_ghz_10 = $&ft"
echo "pmos_cgg_ff_per_um_10 = $&cgg_um"
echo "pmos_cdd_ff_per_um_10 = $&cdd_um"
.endc

.end
