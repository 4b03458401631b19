package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vref_bench_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The vref bench without its title, includes and circuit instances, split at its control block, so
# that a case supplies the circuit.
proc bench_parts {text} {
    set kept {}
    set skipping 0
    foreach line [lrange [split $text \n] 1 end] {
        if {![regexp {^\+} $line]} {
            set skipping [regexp {^(x|\.include)} $line]
        }
        if {!$skipping} {
            lappend kept $line
        }
    }
    set kept [join $kept \n]
    set split [string first "\n.control\n" $kept]
    if {$split < 0} {
        error "cannot find the control block of the vref bench"
    }
    return [list [string range $kept 0 $split] [string range $kept [expr {$split + 1}] end]]
}
set runs 0
set bench [contents [file join $root benches vref.sp]]

# Run the bench on one case, with its text changed by a string map, and return the exit status,
# the figures, the readings by code and the output.
proc measure {name {changes {}}} {
    global cases scratch bench runs
    lassign [bench_parts [string map $changes $bench]] netlist control
    set folder [file join $scratch [incr runs]_$name]
    file mkdir $folder
    set deck [file join $folder run.sp]
    set file [open $deck w]
    puts $file "vref bench test, case $name"
    puts $file $netlist
    puts $file [contents [file join $cases vref_bench_$name.sp]]
    puts $file $control
    close $file
    # Keep ngspice's notes on stderr apart, since they would break its buffered lines.
    set status [catch {exec ngspice -b $deck 2> [file join $folder notes.log]} output]
    append output \n [contents [file join $folder notes.log]]
    set file [open [file join $folder run.log] w]
    puts $file $output
    close $file
    set figures [dict create]
    set readings [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
        if {[regexp {^trim_point (\d+) (.*)$} $line -> code values]} {
            dict set readings $code $values
        }
    }
    return [list $status $figures $readings $output $folder]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc known_reading {code} {
    list [expr {-51.2e-3 + 0.4e-3 * $code - ($code >= 64 ? 0.2e-3 : 0)}] [expr {5e-6 * $code}] \
        [expr {$code == 200 ? 12.5e-6 : 18e-6}] [expr {$code == 10 ? 32e-6 : 50e-6}]
}

lassign [measure known] known_status known known_readings known_output

# normal operation
test known-status {the known trim DAC passes the bench's checks} -body {
    set known_status
} -result 0

test known-codes {all 256 codes are read once, in order} -body {
    list [dict size $known_readings] [expr {[dict keys $known_readings] eq [lsort -integer [dict keys $known_readings]]}]
} -result {256 1}

test known-readings {each reading is of its own code, not of the next} -body {
    set wrong {}
    set tolerances {1e-9 1e-9 1e-12 1e-12}
    dict for {code values} $known_readings {
        foreach value $values expected [known_reading $code] tolerance $tolerances {
            if {![near $value $expected $tolerance]} {
                lappend wrong $code $values
                break
            }
        }
    }
    set wrong
} -result {}

test known-step {the smallest step is the 200 uV from code 63 to code 64} -body {
    near [dict get $known min_step_uv] 200 1e-3
} -result 1

test known-error {the largest IOUT to DUMP error is 5 uV times 255} -body {
    near [dict get $known max_iout_dump_uv] 1275 1e-3
} -result 1

test known-currents {the least currents are those of codes 200 and 10} -body {
    list [near [dict get $known min_output_stage_ua] 12.5 1e-6] [near [dict get $known min_source_ua] 32 1e-6]
} -result {1 1}

test known-range {the range runs from code 0 to code 255} -body {
    list [near [dict get $known trim_low_mv] -51.2 1e-6] [near [dict get $known trim_high_mv] 50.6 1e-6]
} -result {1 1}

test known-settled {a trim DAC without lag has not moved in the last microsecond of any code} -body {
    near [dict get $known settling_uv] 0 1e-3
} -result 1

# input that must fail
test lagging {a trim DAC that has not settled fails the bench} -body {
    lassign [measure lagging] status figures readings output
    list $status [regexp {error: VTRIM moved \S+ uV in the last microsecond} $output]
} -result {1 1}

test skipped-code {a count that skips code 100 fails the bench} -body {
    set skip {(t > 400u ? 1 : 0)}
    lassign [measure known [list {floor(t/slot) - 1, 0)} "floor(t/slot) + $skip - 1, 0)" \
        {bit(floor(t/slot), k)} "bit(floor(t/slot) + $skip, k)"]] status figures readings output
    list $status [regexp {error: the code inputs read 101 at the end of code 100} $output]
} -result {1 1}

test short {a transient that ends before code 255 fails the bench} -body {
    lassign [measure known {{tran 1u 1024u} {tran 1u 1000u}}] status figures readings output
    list $status [regexp {error: the transient read \d+ of the 256 codes} $output]
} -result {1 1}

test no-iout {a circuit without the node iout fails the bench} -body {
    lassign [measure no_iout] status figures readings output
    list $status [dict exists $figures min_step_uv] [regexp {error: the circuit lacks a node} $output]
} -result {1 0 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
