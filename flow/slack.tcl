# ==============================================================================
# slack.tcl -- worst setup and hold slack of the routed decoder at one corner
# ==============================================================================

set corner $::env(DECODER_CORNER)

read_db      $::env(DECODER_ODB)
read_liberty $::env(DECODER_LIBERTY)
set ::clock_tree_built 1
read_sdc     $::env(DECODER_SDC)
read_spef    $::env(DECODER_SPEF)

# Recovery and removal on rst_n count as setup and hold
set sta_recovery_removal_checks_enabled 1

# Worst slack
# OpenSTA gives a huge slack when no path is constrained, so the clock and
# the number of timed endpoints are checked first.
if {[llength [all_clocks]] != 1} {
  error "expected one clock, found [llength [all_clocks]]"
}
set endpoints [llength [sta::endpoints]]
if {$endpoints < 42} {
  error "only $endpoints timed endpoints, expected the 21 flip-flops and 21 outputs"
}

foreach {check min_max} {setup max hold min} {
  set slack [expr {[sta::worst_slack_cmd $min_max] / [sta::unit_scale time]}]
  if {abs($slack) > 1e3} {
    error "no constrained $check path at the $corner corner"
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}
