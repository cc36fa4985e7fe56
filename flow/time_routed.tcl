#------------------------------------------------------------------------------
# time_routed.tcl  routed sequencer timed at one corner
#------------------------------------------------------------------------------

set corner $::env(TIMING_CORNER)
set odb    $::env(RESULTS_DIR)/6_final.odb
set spef   $::env(RESULTS_DIR)/6_final.spef

foreach file [list $odb $spef $::env(WAKE_SEQ_SDC)] {
    if {![file readable $file]} { error "missing $file" }
}

# ---- Design at one corner ----

foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $liberty
}
read_db $odb
read_spef $spef

# A load set after the SPEF is timed wrongly until the SPEF is read again
set ::clock_tree_built 1
read_sdc $::env(WAKE_SEQ_SDC)
read_spef $spef

# ---- Checks ----

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

foreach {name side} {setup max hold min} {
    set slack [sta::worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained $name path at $corner"
    }
    puts [format "corner %s %s %.4f" $corner $name $slack]
}
