* ==============================================================================
* gm_cell.spice -- pseudo-differential cascode transconductor cell
* ==============================================================================
* One drawn copy of a weighted cell. The array places two copies of every
* cell point-symmetric about its centre, each with half the unit fingers, and
* splits the cell's driver fingers between them (drivers). One unit finger per
* half is a 1 um input device under three 0.42 um cascodes 0.2 um long, two of
* which conduct in either state, so the source node, the output DC current and
* the input capacitance do not depend on en. The three cascodes of a half are
* alike, so a disabled half still splits its current evenly.

.subckt gm_cell gp gn outp outn vcas en vdd vss fingers=1 drivers=1

* input pair
xinp sp gp vss vss sg13_lv_nmos w={1u*fingers} l=0.13u ng={fingers}   ; 18 uA a finger, gate 1.6 fF a finger
xinn sn gn vss vss sg13_lv_nmos w={1u*fingers} l=0.13u ng={fingers}

* always-on straight cascodes
* A disabled half loads both outputs with the cascodes' output conductance,
* which follows the cell current over the corners and so moves the span from
* code 9 to code 17. At 0.2 um it is about a sixth lower at every corner, and
* so is its spread. A longer cascode costs peak gain at ss_hot (0.25 um takes
* it below 10 dB), which sets the length.
xonp outp gon sp vss sg13_lv_nmos w={0.42u*fingers} l=0.2u ng={fingers}
xonn outn gon sn vss sg13_lv_nmos w={0.42u*fingers} l=0.2u ng={fingers}

* switched straight cascodes, on when enabled
xswp outp gsw sp vss sg13_lv_nmos w={0.42u*fingers} l=0.2u ng={fingers}
xswn outn gsw sn vss sg13_lv_nmos w={0.42u*fingers} l=0.2u ng={fingers}

* crossed cascodes, on when disabled
xcrp outn gcr sp vss sg13_lv_nmos w={0.42u*fingers} l=0.2u ng={fingers}
xcrn outp gcr sn vss sg13_lv_nmos w={0.42u*fingers} l=0.2u ng={fingers}

* enable inverter
xenbp enb en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2 ; two fingers, so enb keeps pace with en into the NOR and its line
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2

* non-overlap generator
* Two cross-coupled NORs drive the cascode drivers. Each NOR releases its
* output only once the other has fallen, so a cascode gate turns off only
* after the opposite one has turned on, in both directions. The series PMOS
* pair pulls up about half as hard as one NMOS, so the turn-off edge is the
* slow one. Two fingers an input bring that edge within about 1 ns of the
* clock at ss_cold with 24 driver fingers on the output. The finger widths
* are the driver rows' own, and the inputs of a NOR share one four-finger
* device (gates A B B A).
xnan offsw en    vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xnab offsw offcr vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xpaa mida  en    vdd  vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xpab offsw offcr mida vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xnbn offcr enb   vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xnba offcr offsw vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xpbb midb  enb   vdd  vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xpba offcr offsw midb vdd sg13_lv_pmos w=1.2u l=0.13u ng=2

* cascode gate drivers on vcas
* Both halves share each gate net, so the net is a virtual ground for the
* differential signal and a disabled cell cancels at 2 GHz whatever the
* driver's resistance. A net per half would follow its source and leak. The
* always-on net goes through a driver held on, the same devices as the
* others, so all three nets match for common-mode signals and mismatch.
xdonp gon vss   vcas vdd sg13_lv_pmos w={0.6u*drivers} l=0.13u ng={drivers} ; a 0.6 um finger for two gate fingers, RC near 3 ps
xdonn gon vss   vss  vss sg13_lv_nmos w={0.3u*drivers} l=0.13u ng={drivers} ; off, capacitance match only
xdswp gsw offsw vcas vdd sg13_lv_pmos w={0.6u*drivers} l=0.13u ng={drivers}
xdswn gsw offsw vss  vss sg13_lv_nmos w={0.3u*drivers} l=0.13u ng={drivers}
xdcrp gcr offcr vcas vdd sg13_lv_pmos w={0.6u*drivers} l=0.13u ng={drivers}
xdcrn gcr offcr vss  vss sg13_lv_nmos w={0.3u*drivers} l=0.13u ng={drivers}

.ends gm_cell
