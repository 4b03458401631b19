package require Tcl 8.6

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {$argc != 1 || [lindex $argv 0] eq ""} {
    fail "usage: tclsh flow/run.tcl FOLDER"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set here [file dirname [file normalize [info script]]]
set folder [file normalize [lindex $argv 0]]
set work [file join $folder orfs]
set make [list make --no-print-directory -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $here config.mk] \
    WORK_HOME=$work FLOW_VARIANT=durtrim NUM_CORES=1]

# The flow's make runs its steps one at a time, whatever make started this script.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# Make would take results left by an earlier run as done, whatever changed
# since in the flow's configuration, so every run starts afresh.
file delete -force $work
file mkdir $work

# folders and corners
if {[catch {exec {*}$make print-RESULTS_DIR print-LOG_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "the flow's settings cannot be read: $printed"
}
foreach line [split $printed \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        set setting($name) [string trim $value]
    }
}
foreach name {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists setting($name)] || $setting($name) eq ""} {
        fail "the flow gives no $name"
    }
}

# stock flow
set log [file join $folder flow.log]
if {[catch {exec {*}$make finish >& $log}]} {
    fail "the flow stopped, see $log"
}

# one corner at a time
set reports {}
foreach corner {slow fast} {
    set report [file join $folder timing_$corner.rpt]
    set env(TIMING_ODB) [file join $setting(RESULTS_DIR) 6_final.odb]
    set env(TIMING_SPEF) [file join $setting(RESULTS_DIR) 6_final.spef]
    set env(TIMING_LIBERTY) $setting([string toupper $corner]_LIB_FILES)
    set env(TIMING_SDC) [file join $here durtrim_logic.sdc]
    set env(TIMING_REPORT) $report
    file delete $report
    set log [file join $folder timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 [file join $here timing.tcl] >& $log}]} {
        fail "the timing at the $corner corner stopped, see $log"
    }
    lappend reports $report
}

# figures
set route [file join $setting(LOG_DIR) 5_2_route.json]
set final [file join $setting(LOG_DIR) 6_report.json]
if {[catch {exec [info nameofexecutable] [file join $here figures.tcl] $route $final {*}$reports} figures]} {
    fail $figures
}
puts $figures
