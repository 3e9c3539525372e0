# ==============================================================================
# violations.tcl -- detailed-route violations left in the routed database
# ==============================================================================

read_db $::env(DECODER_ODB)

# Markers of the last detailed-route pass
# A database without the category was never detail-routed, which must not
# read as zero violations.
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "no detailed-route markers in $::env(DECODER_ODB)"
}
puts "route_violations = [$category getMarkerCount]"
