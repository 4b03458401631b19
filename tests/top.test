package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] top_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The top bench's own control block, with the amplifier output and the bridge's mid node at the top level.
set bench [contents [file join $root benches top.sp]]
if {![regexp {\n(\.control\n.*\n\.endc)\n} $bench -> control]} {
    error "cannot find the control block of benches/top.sp"
}
set control [string map {v(xdut.mid) v(mid) v(xdut.amp) v(amp)} $control]

# Run the control block on one case and return the exit status and the printed figures.
proc measure {name} {
    global cases scratch control
    set deck [file join $scratch $name.sp]
    set file [open $deck w]
    puts $file [contents [file join $cases top_$name.sp]]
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
test known-settle {the output 1 ms after wake-up is 0.5 % short of its step} -body {
    near [dict get $known settle_pct] 0.5 1e-6
} -result 1

test known-gain {the gain at OUT is 19.8 and at AMP 19.9} -body {
    list [near [dict get $known gain] 19.8 1e-6] [near [dict get $known amp_gain] 19.9 1e-6]
} -result {1 1}

test known-ready {READY rises at 0.95 ms} -body {
    near [dict get $known ready_ms] 0.95 1e-3
} -result 1

test known-offset {the balanced output of -1.5 mV is -75 uV at the bridge} -body {
    near [dict get $known offset_uv] -75 1e-3
} -result 1

test known-filter-offset {the filter adds +0.5 mV at OUT, +0.5 mV over 19.9 at the bridge} -body {
    near [dict get $known filter_offset_uv] [expr {0.5e3 / 19.9}] 1e-3
} -result 1

# a swapped sign
test inverted {an output that falls with the bridge reads a negative gain} -body {
    lassign [measure inverted] status figures output
    list [near [dict get $figures gain] -19.8 1e-6] [near [dict get $figures filter_offset_uv] [expr {0.5e3 / 19.9}] 1e-3]
} -result {1 1}

# input that must fail
test no-amp {a circuit without the amplifier output gives no filter offset} -body {
    lassign [measure no_amp] status figures output
    list [dict exists $figures filter_offset_uv] [dict exists $figures amp_gain] [regexp {amp} $output]
} -result {0 0 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
