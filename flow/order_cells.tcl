# ==============================================================================
# order_cells.tcl -- output stages left in the routed decoder
# ==============================================================================

read_db $::env(DECODER_ODB)

proc driver {net} {
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} {
      return [$iterm getInst]
    }
  }
  return NULL
}

proc is_cell {inst master} {
  expr {$inst ne "NULL" && [[$inst getMaster] getName] eq $master && [$inst isDoNotTouch]}
}

# Each output port is driven by a buffer on an AND gate, which takes a
# register's Q on pin B and the same net through one delay cell on pin A.
# All three cells must still carry dont-touch.
set pairs 0
foreach port [[ord::get_db_block] getBTerms] {
  if {[$port getIoType] ne "OUTPUT"} continue
  set drive [driver [$port getNet]]
  if {![is_cell $drive sg13g2_buf_8]} continue
  set gate [driver [[$drive findITerm A] getNet]]
  if {![is_cell $gate sg13g2_and2_2]} continue
  set direct [[$gate findITerm B] getNet]
  set delay  [driver [[$gate findITerm A] getNet]]
  if {![is_cell $delay sg13g2_dlygate4sd1_1]} continue
  if {[[$delay findITerm A] getNet] ne $direct} continue
  set source [driver $direct]
  if {$source eq "NULL" || ![string match sg13g2_dfrbp_* [[$source getMaster] getName]]} continue
  incr pairs
}

puts "order_pairs = $pairs"
if {$pairs != 21} {
  error "$pairs of 21 outputs keep their delay cell, AND gate and buffer"
}
