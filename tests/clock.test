package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root benches clock.tcl]
source $generator
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] clock_test_[pid]]
file mkdir $scratch

proc generate {args} {
    set code [catch {exec [info nameofexecutable] $::generator {*}$args} output]
    return [list $code $output]
}

test two-periods {two periods give every edge at its time and level} -body {
    join [clock_points 5e-6 1e-10 1e-5]
} -result {0 0 0.100000n {vdd} 2500.000000n {vdd} 2500.100000n 0 5000.000000n 0 5000.100000n {vdd} 7500.000000n {vdd} 7500.100000n 0}

test length {the clock covers its whole length} -body {
    set points [clock_points 5e-6 1e-10 2.7e-3]
    list [expr {[llength $points] / 2}] [lindex $points end-1]
} -result {2160 2697500.100000n}

test subcircuit {the written file holds one PWL source in the subcircuit bench_clock} -body {
    set path [file join $scratch clock.spice]
    lassign [generate $path 5e-6 1e-10 1e-5] code
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    list $code [lindex $lines 2] [lindex $lines 3] [lindex $lines 5] [lindex $lines end-1] [lindex $lines end]
} -result {0 {.subckt bench_clock out} {vclock out 0 pwl(} {+ 0.100000n {vdd}} {+ )} {.ends bench_clock}}

test fails-arguments {a missing argument fails} -body {
    generate [file join $scratch short.spice] 5e-6 1e-10
} -match glob -result {1 *usage*}

test fails-garbled {a period that is not a number fails} -body {
    generate [file join $scratch garbled.spice] 5us 1e-10 1e-5
} -match glob -result {1 *"5us" is not a positive time*}

test fails-negative {a negative edge fails} -body {
    generate [file join $scratch negative.spice] 5e-6 -1e-10 1e-5
} -match glob -result {1 *"-1e-10" is not a positive time*}

test fails-long-edges {edges longer than half the period fail} -body {
    generate [file join $scratch long.spice] 5e-6 3e-6 1e-5
} -match glob -result {1 *do not fit*}

set total $tcltest::numTests(Total)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
cleanupTests
file delete -force $scratch
if {$total == 0 || $failed > 0 || $skipped > 0} {
    exit 1
}
exit 0
