package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stability_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The stability bench's reading, from its margins to the end of its control block. The test
# gives it its own cases and leaves out the step that sets the DAC codes, which the small decks
# don't have.
set bench [contents [file join $root benches stability.sp]]
if {![regexp {\n(\* the margin of each loop\n.*\n)\.endc\n} $bench -> reading]} {
    error "cannot find the reading in benches/stability.sp"
}
set first [string first "\n  * both code banks to the code\n" $reading]
set last [string first "\n  op\n" $reading $first]
if {$first < 0 || $last < 0} {
    error "cannot find the step that sets the codes in benches/stability.sp"
}
set reading [string replace $reading $first [expr {$last + 4}]]
if {[regsub {\nforeach case [0-9 ]+\n} $reading "\nforeach case \$cases\n" reading] != 1} {
    error "cannot find the list of cases in benches/stability.sp"
}

# Run the reading on one deck and a list of cases, and return the printed figures.
proc measure {name list} {
    global cases scratch reading
    set deck [file join $scratch $name.sp]
    set file [open $deck w]
    puts $file "* stability test: $name"
    puts $file [contents [file join $cases stability_loop.sp]]
    puts $file [contents [file join $cases stability_$name.sp]]
    puts $file ".control\nset num_threads=1"
    puts $file [string map [list \$cases $list] $reading]
    puts $file ".endc\n.end"
    close $file
    catch {exec ngspice -b $deck 2>@1} output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# Loop gain of the known loop at a frequency, as magnitude and phase in degrees.
proc loop_gain {frequency gain first second} {
    set divider [expr {1e6 / (1e6 + 100)}]
    set magnitude [expr {abs($gain) * $divider / hypot(1, $frequency / $first) / hypot(1, $frequency / $second)}]
    set phase [expr {-180 / acos(-1) * (atan($frequency / $first) + atan($frequency / $second))}]
    list $magnitude $phase
}

# Crossing of the known loop by bisection in log frequency, and its margin.
proc known {gain first second} {
    set low 0.1
    set high 1e9
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [loop_gain $middle $gain $first $second] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list $middle [expr {180 + [lindex [loop_gain $middle $gain $first $second] 1]}]
}

lassign [known -1000 1e3 1e6] slow_crossing slow_margin
lassign [known -1000 1e3 3e6] fast_crossing fast_margin
set low_phase [lindex [loop_gain 0.1 -1000 1e3 1e6] 1]
set low_gain_db [expr {20 * log10([lindex [loop_gain 0.1 -1000 1e3 1e6] 0])}]

# normal operation
test known-answers {the known margins lie near 52 and 72 degrees, far enough apart} -body {
    list [expr {abs($slow_margin - 51.8) < 0.5}] [expr {abs($fast_margin - 72.4) < 0.5}]
} -result {1 1}

set forward [measure known {3000 4000}]
set backward [measure known {4000 3000}]

test known-margin {each loop reads its known margin} -body {
    list [near $forward pm_amplifier_one_0_deg $slow_margin 0.3] [near $forward pm_amplifier_two_0_deg $fast_margin 0.3]
} -result {1 1}

test known-crossing {each loop reads its known crossing} -body {
    list [near $forward crossing_amplifier_one_0_hz $slow_crossing [expr {0.01 * $slow_crossing}]] \
        [near $forward crossing_amplifier_two_0_hz $fast_crossing [expr {0.01 * $fast_crossing}]]
} -result {1 1}

test known-start {the sweep starts at 0.1 Hz, where the inverting loop reads 60 dB at 0 degrees} -body {
    list [near $forward low_phase_amplifier_one_0_deg $low_phase 0.01] [near $forward low_gain_amplifier_one_0_db $low_gain_db 0.01]
} -result {1 1}

test known-peak {the known loop's gain stays below 1 above its crossing} -body {
    set peak [dict get $forward peak_above_crossing_amplifier_one_0]
    expr {$peak > 0.1 && $peak < 0.6}
} -result 1

test worst-forward {the lower margin is the loop's figure when it comes first} -body {
    near $forward pm_amplifier_deg $slow_margin 0.3
} -result 1

test worst-backward {the lower margin is the loop's figure when it comes last} -body {
    near $backward pm_amplifier_deg $slow_margin 0.3
} -result 1

# loops that must fail
set far [measure far {1001 2000}]

test far-start {the stimulus loop starts 89 degrees from 0, the trim loop 108 degrees from 0} -body {
    list [near $far low_phase_stimulus_1_deg [lindex [loop_gain 0.1 -1e6 1e-3 1e7] 1] 0.05] \
        [near $far low_phase_trim_0_deg [lindex [loop_gain 0.1 -1e6 1e-3 0.3] 1] 0.05]
} -result {1 1}

test far-fails {a start more than 45 degrees from every multiple of 180 counts as -360} -body {
    list [near $far pm_stimulus_deg -360 0] [near $far pm_trim_deg -360 0]
} -result {1 1}

set peak [measure peak {5000 7000}]

test peak-fails {a gain that rises back to about 3 above the crossing counts as -360} -body {
    list [near $peak peak_above_crossing_first_one_0 3 0.3] [near $peak pm_filter_deg -360 0] \
        [near $peak pm_second_one_0_deg $fast_margin 0.3]
} -result {1 1 1}

# input that must fail
test missing-last {a loop without its nodes, read last, leaves its loop without a figure} -body {
    set figures [measure missing {3000 4000}]
    list [near $figures pm_amplifier_one_0_deg $slow_margin 0.3] [dict exists $figures pm_amplifier_two_0_deg] \
        [dict exists $figures pm_amplifier_deg]
} -result {1 0 0}

test missing-first {a loop without its nodes, read first, leaves its loop without a figure} -body {
    set figures [measure missing {4000 3000}]
    list [near $figures pm_amplifier_one_0_deg $slow_margin 0.3] [dict exists $figures pm_amplifier_two_0_deg] \
        [dict exists $figures pm_amplifier_deg]
} -result {1 0 0}

test no-crossing {a loop whose gain never reaches 1 gives no figure} -body {
    set figures [measure missing {2000}]
    list [dict exists $figures pm_trim_0_deg] [dict exists $figures pm_trim_deg]
} -result {0 0}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
