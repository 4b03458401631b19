package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] response_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The response bench's own control block, with the bridge's mid node at the top level.
set bench [contents [file join $root benches response.sp]]
if {![regexp {\n(\.control\n.*\n\.endc)\n} $bench -> control]} {
    error "cannot find the control block of benches/response.sp"
}
set control [string map {v(xdut.mid) v(mid)} $control]

# Run the control block on one case and return the exit status and the printed figures.
proc measure {name} {
    global cases scratch control
    set deck [file join $scratch $name.sp]
    set file [open $deck w]
    puts $file [contents [file join $cases response_$name.sp]]
    puts $file $control
    puts $file .end
    close $file
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $status $figures $output]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

lassign [measure known] known_status known known_output

# normal operation
test known-dc {the DC gain of the known channel is 20, its offset taken out} -body {
    near [dict get $known dc_gain] 20 1e-6
} -result 1

test known-ac {the gain at 2 kHz is 14, whatever its phase} -body {
    near [dict get $known ac_gain] 14 1e-6
} -result 1

test known-drop {the drop is 20 log10(20/14) dB} -body {
    near [dict get $known drop_db] [expr {20 * log10(20 / 14.0)}] 1e-5
} -result 1

test known-edge {the samples fall at the end of phase 2, with the clock low} -body {
    list [near [dict get $known out_balanced] -2.3e-3 1e-9] [near [dict get $known last_sample_us] 1544.95 1e-6]
} -result {1 1}

test known-peak {the bridge swing is 30 K of 156.25 uV/K} -body {
    near [dict get $known bridge_peak_mv] 4.6875 1e-6
} -result 1

# input that must fail
test inverted {an output that falls with the bridge gives no drop} -body {
    lassign [measure inverted] status figures output
    list [dict exists $figures drop_db] [regexp {out of range for log10} $output]
} -result {0 1}

test no-mid {a circuit without the node mid gives no figures} -body {
    lassign [measure no_mid] status figures output
    list [dict exists $figures drop_db] [regexp {vector mid is not available} $output]
} -result {0 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
