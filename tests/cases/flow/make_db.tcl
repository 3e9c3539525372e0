# ==============================================================================
# make_db.tcl -- database of a test netlist, with or without route markers
# ==============================================================================

set lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef
read_lef $lef/sg13g2_tech.lef
read_lef $lef/sg13g2_stdcell.lef
read_verilog $::env(CASE_NETLIST)
link_design $::env(CASE_TOP)

# Route markers
if {$::env(CASE_MARKERS) ne "none"} {
  set category [odb::dbMarkerCategory_create [ord::get_db_block] DRC]
  for {set index 0} {$index < $::env(CASE_MARKERS)} {incr index} {
    odb::dbMarker_create $category
  }
}

write_db $::env(CASE_DB)
