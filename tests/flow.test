package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases flow_$name
}

# Run a command and return its exit status, the figures that it printed on
# standard output, and its standard error.
proc run {args} {
    set errors [file join $::scratch stderr]
    set status [catch {exec {*}$args 2> $errors} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        set output ""
    }
    set file [open $errors]
    set message [read $file]
    close $file
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            lappend figures $figure $value
        }
    }
    return [list $status $figures $message]
}

# The figures script on the clean metrics and the named corner reports.
proc figures {args} {
    set reports {}
    foreach name $args {
        lappend reports [case $name.rpt]
    }
    run $::tclsh [file join $::root flow figures.tcl] [case route.json] [case final.json] {*}$reports
}

# normal operation
test known {one corner's report gives exactly its slacks} -body {
    figures slow
} -result [list 0 {violations 0 setup_slack_ns 9.3442 hold_slack_ns 0.4323} {}]

test known-output {the figures are three lines of name = number} -body {
    exec $tclsh [file join $root flow figures.tcl] [case route.json] [case final.json] [case slow.rpt]
} -result "violations = 0\nsetup_slack_ns = 9.3442\nhold_slack_ns = 0.4323"

test slow-first {with the slow corner first, its setup and the fast corner's hold are the worst} -body {
    figures slow fast
} -result [list 0 {violations 0 setup_slack_ns 9.3442 hold_slack_ns 0.1264} {}]

test fast-first {with the fast corner first, the same slacks are the worst} -body {
    figures fast slow
} -result [list 0 {violations 0 setup_slack_ns 9.3442 hold_slack_ns 0.1264} {}]

test negative-last {a negative slack in the last report is the worst} -body {
    figures slow negative
} -result [list 0 {violations 0 setup_slack_ns -0.0150 hold_slack_ns -0.2000} {}]

test negative-first {a negative slack in the first report is the worst} -body {
    figures negative fast
} -result [list 0 {violations 0 setup_slack_ns -0.0150 hold_slack_ns -0.2000} {}]

test violations-add {the routing, antenna, electrical and slack counts add up} -body {
    run $tclsh [file join $root flow figures.tcl] [case route_errors.json] [case final_errors.json] [case slow.rpt]
} -result [list 0 {violations 11 setup_slack_ns 9.3442 hold_slack_ns 0.4323} {}]

# reports that must fail, each after a good one
foreach {name message} {
    garbled "holds no slack"
    infinite "holds no slack"
    no_hold "no worst min slack"
    no_setup "no worst max slack"
    twice "worst min slack twice"
    unread_line "is not \"worst slack"
    empty "no worst max slack"
    absent "cannot read"
} {
    test fail-$name "a report that is $name fails and prints no figure" -body {
        lassign [figures slow $name] status printed output
        list $status $printed [string match "*$message*" $output]
    } -result {1 {} 1}
}

# metrics that must fail
foreach {name message} {
    final_no_hold_count "has no finish__timing__drv__hold_violation_count"
    final_not_count "not a count"
    final_truncated "not a metrics file"
    absent "cannot read"
} {
    test fail-$name "final metrics that are $name fail and print no figure" -body {
        lassign [run $tclsh [file join $root flow figures.tcl] [case route.json] [case $name.json] [case slow.rpt]] \
            status printed output
        list $status $printed [string match "*$message*" $output]
    } -result {1 {} 1}
}

test fail-no-report {metrics without a timing report fail} -body {
    lassign [run $tclsh [file join $root flow figures.tcl] [case route.json] [case final.json]] status printed output
    list $status $printed [string match "*usage*" $output]
} -result {1 {} 1}

# the flow script itself
test run-usage {the flow script needs its folder} -body {
    lassign [run $tclsh [file join $root flow run.tcl]] status printed output
    list $status $printed [string match "*usage*" $output]
} -result {1 {} 1}

test run-no-flow {the flow script fails without FLOW_HOME} -body {
    set saved $env(FLOW_HOME)
    unset env(FLOW_HOME)
    try {
        lassign [run $tclsh [file join $root flow run.tcl] [file join $scratch unset]] status printed output
    } finally {
        set env(FLOW_HOME) $saved
    }
    list $status $printed [string match "*FLOW_HOME is not set*" $output]
} -result {1 {} 1}

test run-empty-flow {the flow script fails where FLOW_HOME holds no flow} -body {
    set saved $env(FLOW_HOME)
    set env(FLOW_HOME) [file join $scratch nothing]
    file mkdir $env(FLOW_HOME)
    try {
        lassign [run $tclsh [file join $root flow run.tcl] [file join $scratch empty]] status printed output
    } finally {
        set env(FLOW_HOME) $saved
    }
    list $status $printed [string match "flow: *" $output]
} -result {1 {} 1}

test timing-no-layout {the timing session fails on a missing layout} -body {
    foreach {name value} [list ODB [file join $scratch none.odb] SPEF [file join $scratch none.spef] \
        LIBERTY [file join $scratch none.lib] SDC [file join $root flow durtrim_logic.sdc] \
        REPORT [file join $scratch none.rpt]] {
        set env(TIMING_$name) $value
    }
    try {
        set status [catch {exec openroad -no_init -no_splash -exit -threads 1 [file join $root flow timing.tcl] \
            > [file join $scratch timing.log] 2>@1}]
    } finally {
        foreach name {ODB SPEF LIBERTY SDC REPORT} {
            unset env(TIMING_$name)
        }
    }
    list $status [file exists [file join $scratch none.rpt]]
} -result {1 0}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
