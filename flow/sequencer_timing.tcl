# ==============================================================================
# sequencer_timing.tcl : routed slack and route check at slow and fast
# ==============================================================================

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# ------------------------------------------------------------------------------
# Design and corners
# ------------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# every driver annotated
set annotation $reports/sequencer_parasitics.rpt
report_parasitic_annotation > $annotation
set stream [open $annotation r]
set summary [read $stream]
close $stream
if {![string match "*Found 0 unannotated drivers*" $summary]
    || ![string match "*Found 0 partially unannotated drivers*" $summary]} {
  error "the SPEF leaves drivers unannotated, see $annotation"
}

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

check_setup -verbose > $reports/sequencer_check_setup.rpt

foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded \
    -fields {slew capacitance} > $reports/sequencer_setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -format full_clock_expanded \
    -fields {slew capacitance} > $reports/sequencer_hold_$corner.rpt
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -scene $corner $min_max]
    # An unconstrained design reports an infinite slack.
    if {abs($slack) > 1e6} {
      error "no $check path is timed at the $corner corner"
    }
    puts [format "measured %s_%s %.4f" $check $corner $slack]
  }
}

# ------------------------------------------------------------------------------
# Route check
# ------------------------------------------------------------------------------

set markers $reports/sequencer_final_drc.rpt
drt::check_drc -output_file $markers
set count 0
set stream [open $markers r]
while {[gets $stream line] >= 0} {
  if {[string match "*violation type:*" $line]} {
    incr count
  }
}
close $stream
puts "measured final_violations $count"
