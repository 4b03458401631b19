package require Tcl 8.6
package require json

# The counts that the flow reports after detailed routing and at its end.
set route_counts {
    detailedroute__route__drc_errors
    detailedroute__antenna__violating__nets
}
set final_counts {
    finish__timing__drv__max_slew
    finish__timing__drv__max_cap
    finish__timing__drv__max_fanout
    finish__timing__drv__setup_violation_count
    finish__timing__drv__hold_violation_count
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The worst setup and hold slack of one corner, as OpenSTA's report_worst_slack
# printed them. Every line of the report must be one of the two.
proc read_slacks {path} {
    set slacks [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> side value]} {
            error "line $number of $path is not \"worst slack max|min NUMBER\": $line"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "line $number of $path holds no slack: $value"
        }
        if {[dict exists $slacks $side]} {
            error "$path gives the worst $side slack twice"
        }
        dict set slacks $side $value
    }
    foreach side {max min} {
        if {![dict exists $slacks $side]} {
            error "$path gives no worst $side slack"
        }
    }
    return [dict create setup [dict get $slacks max] hold [dict get $slacks min]]
}

# The sum of the named counts in one of the flow's metrics files.
proc read_counts {path names} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        error "$path is not a metrics file: $metrics"
    }
    if {[catch {dict size $metrics}]} {
        error "$path is not a metrics file"
    }
    set total 0
    foreach name $names {
        if {![dict exists $metrics $name]} {
            error "$path has no $name"
        }
        set value [dict get $metrics $name]
        if {![string is entier -strict $value] || $value < 0} {
            error "$path gives $name as $value, not a count"
        }
        incr total $value
    }
    return $total
}

# The smallest of the values, kept as written.
proc worst {values} {
    set found [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $found} {
            set found $value
        }
    }
    return $found
}

proc main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh flow/figures.tcl ROUTE_METRICS FINAL_METRICS TIMING_REPORT..."
    }
    set reports [lassign $arguments route final]
    set violations [expr {[read_counts $route $::route_counts] + [read_counts $final $::final_counts]}]
    set setup {}
    set hold {}
    foreach report $reports {
        set slacks [read_slacks $report]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
    }
    return [list violations $violations setup_slack_ns [worst $setup] hold_slack_ns [worst $hold]]
}

if {[info script] eq $argv0} {
    if {[catch {main $argv} figures]} {
        puts stderr "figures: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
