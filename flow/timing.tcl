foreach name {TIMING_ODB TIMING_SPEF TIMING_LIBERTY TIMING_SDC TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}

# layout at one corner
read_db $::env(TIMING_ODB)
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_spef $::env(TIMING_SPEF)

# constraints
# The SDC measures the port budgets from the built tree when clock_tree_built is set.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An unconstrained endpoint or port would leave a path out of the slacks, so
# any message of check_setup stops the run.
set check [file rootname $::env(TIMING_REPORT)].check
check_setup -verbose > $check
if {[file size $check] > 0} {
    puts stderr "timing: check_setup is not clean, see $check"
    exit 1
}

# worst slacks
report_worst_slack -max -digits 4 > $::env(TIMING_REPORT)
report_worst_slack -min -digits 4 >> $::env(TIMING_REPORT)
