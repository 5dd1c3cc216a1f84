# ------------------------------------------------------------------------------------------
# timing.tcl    Routed sequencer timed at one corner
# ------------------------------------------------------------------------------------------

# One openroad session a corner, as sign-off times them. The environment names the routed
# database, the corner's Liberty, the SDC, the RC rules and scale, the derate and the folder.

foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_RCX_RULES FLOW_RC_SCALE FLOW_DERATE FLOW_OUT FLOW_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set corner $::env(FLOW_CORNER)
set out    $::env(FLOW_OUT)
set scale  $::env(FLOW_RC_SCALE)
set derate $::env(FLOW_DERATE)

# ---- Design and constraints ----------------------------------------------------------------

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ---- Parasitics ----------------------------------------------------------------------------

# The kit's rules give one nominal RC. Sign-off takes IHP's slow corner about 11 % above it and
# the fast one about 11 % below, so the extraction is scaled the same way before STA reads it.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $out/$corner.spef
read_spef  $out/$corner.spef

# ---- Derate --------------------------------------------------------------------------------

# Set again here, over the SDC's, so that the figure printed is the one applied.
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]

# ---- Reports -------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt

# A design with no constrained path reports an infinite slack, which must not pass.
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach {kind value} [list setup $setup hold $hold] {
    if {abs($value) > 1e-3} {
        puts stderr "timing.tcl: no constrained $kind path at $corner"
        exit 1
    }
}

# Fill cells aside, every instance counts toward the cell count and area.
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($microns * $microns)}]
}

set slew_violations   [sta::max_slew_violation_count]
set cap_violations    [sta::max_capacitance_violation_count]
set fanout_violations [sta::max_fanout_violation_count]

puts [format "corner = %s" $corner]
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui $setup]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui $hold]]
puts [format "electrical_violations = %d" [expr {$slew_violations + $cap_violations + $fanout_violations}]]
puts [format "cells = %d" $cells]
puts [format "cell_area_um2 = %.1f" $area]
puts [format "derate_pct = %.2f" [expr {100.0 * $derate}]]
exit 0
