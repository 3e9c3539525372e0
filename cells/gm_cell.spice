* ==============================================================================
* gm_cell.spice -- pseudo-differential cascode transconductor cell
* ==============================================================================
* fingers is the cell weight in unit fingers. One unit finger per half is a
* 1 um input device under three 0.42 um cascodes, two of which conduct in either
* state, so the source node, the output DC current and the input capacitance
* do not depend on en.

.subckt gm_cell gp gn outp outn vcas en vdd vss fingers=1

* input pair
xinp sp gp vss vss sg13_lv_nmos w={1u*fingers} l=0.13u ng={fingers}   ; 18 uA a finger, gate 1.6 fF a finger
xinn sn gn vss vss sg13_lv_nmos w={1u*fingers} l=0.13u ng={fingers}

* always-on straight cascodes
xonp outp gon sp vss sg13_lv_nmos w={0.42u*fingers} l=0.13u ng={fingers} ; minimum length keeps drain capacitance low
xonn outn gon sn vss sg13_lv_nmos w={0.42u*fingers} l=0.13u ng={fingers}

* switched straight cascodes, on when enabled
xswp outp gsw sp vss sg13_lv_nmos w={0.42u*fingers} l=0.13u ng={fingers}
xswn outn gsw sn vss sg13_lv_nmos w={0.42u*fingers} l=0.13u ng={fingers}

* crossed cascodes, on when disabled
xcrp outn gcr sp vss sg13_lv_nmos w={0.42u*fingers} l=0.13u ng={fingers}
xcrn outp gcr sn vss sg13_lv_nmos w={0.42u*fingers} l=0.13u ng={fingers}

* enable inverter
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cascode gate drivers on vcas
* Both halves share each gate net, so the net is a virtual ground for the
* differential signal and a disabled cell cancels at 2 GHz whatever the
* driver's resistance. A net per half would follow its source and leak. The
* always-on net goes through a driver held on, the same devices as the
* others, so all three nets match for common-mode signals and mismatch.
xdonp gon vss vcas vdd sg13_lv_pmos w={0.3u*fingers} l=0.13u ng={fingers/2} ; one 0.6 um finger for two gate fingers, RC near 3 ps
xdonn gon vss vss vss sg13_lv_nmos w={0.15u*fingers} l=0.13u ng={fingers/2}  ; off, capacitance match only
xdswp gsw enb vcas vdd sg13_lv_pmos w={0.3u*fingers} l=0.13u ng={fingers/2}
xdswn gsw enb vss vss sg13_lv_nmos w={0.15u*fingers} l=0.13u ng={fingers/2}
xdcrp gcr en vcas vdd sg13_lv_pmos w={0.3u*fingers} l=0.13u ng={fingers/2}
xdcrn gcr en vss vss sg13_lv_nmos w={0.15u*fingers} l=0.13u ng={fingers/2}

.ends gm_cell
