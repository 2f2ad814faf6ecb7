# ============================================================================
# sta.tcl : routed self-test timed at one Liberty corner
# ============================================================================

set results $::env(SELFTEST_RESULTS)
set corner  $::env(SELFTEST_CORNER)

# ----------------------------------------------------------------------------
# Design, constraints and parasitics
# ----------------------------------------------------------------------------
read_liberty $::env(SELFTEST_LIB)
read_verilog $results/6_final.v
link_design selftest
read_sdc $::env(SELFTEST_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Completeness
# ----------------------------------------------------------------------------
# The clock tree leaves dummy loads with open outputs, which have no net to
# annotate. Any other driver without parasitics fails the run.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated {}
foreach line [split $annotation "\n"] {
    if {[regexp {^\s+(\S+)$} $line -> pin]} {
        if {[get_nets -quiet -of_objects [get_pins $pin]] ne "NULL"} {
            lappend unannotated $pin
        }
    }
}
if {[llength $unannotated] > 0} {
    puts "sta $corner: drivers without parasitics: $unannotated"
    exit 1
}

sta::redirect_string_begin
check_setup -verbose
set setup_report [sta::redirect_string_end]
if {[string trim $setup_report] ne ""} {
    puts "sta $corner: constraints incomplete"
    puts $setup_report
    exit 1
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -violators -max_slew -max_capacitance -max_fanout

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts "sta $corner: no timed path"
        exit 1
    }
}
puts [format "sta %s: worst setup slack %.3f ns" $corner $setup]
puts [format "sta %s: worst hold slack %.3f ns" $corner $hold]
exit 0
