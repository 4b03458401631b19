package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dac_bench_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The dac bench without its title, includes and circuit instances, split at its control block, so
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
        error "cannot find the control block of the dac bench"
    }
    return [list [string range $kept 0 $split] [string range $kept [expr {$split + 1}] end]]
}
set runs 0
set bench [contents [file join $root benches dac.sp]]

# Run the bench on one case, with its text changed by a string map, and return the exit status,
# the figures, the currents by code and the output.
proc measure {name {changes {}}} {
    global cases scratch bench runs
    lassign [bench_parts [string map $changes $bench]] netlist control
    set folder [file join $scratch [incr runs]_$name]
    file mkdir $folder
    set deck [file join $folder run.sp]
    set file [open $deck w]
    puts $file "dac bench test, case $name"
    puts $file $netlist
    puts $file [contents [file join $cases dac_bench_$name.sp]]
    puts $file $control
    close $file
    # Keep ngspice's notes on stderr apart, since they would break its buffered lines.
    set status [catch {exec ngspice -b $deck 2> [file join $folder notes.log]} output]
    append output \n [contents [file join $folder notes.log]]
    set file [open [file join $folder run.log] w]
    puts $file $output
    close $file
    set figures [dict create]
    set currents [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
        if {[regexp {^stim_point (\d+) (\S+)$} $line -> code value]} {
            dict set currents $code $value
        }
    }
    return [list $status $figures $currents $output $folder]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc known_current {code} {
    expr {2e-6 * $code + ($code >= 128 ? 1e-6 : 0)}
}

lassign [measure known] known_status known known_currents known_output known_folder

# normal operation
test known-status {the known DAC passes the bench's checks} -body {
    set known_status
} -result 0

test known-codes {every code is read once, in order} -body {
    dict keys $known_currents
} -result [lsort -integer [dict keys $known_currents]]

test known-count {all 256 codes are read} -body {
    dict size $known_currents
} -result 256

test known-currents {each reading is the current of its own code, not of the next} -body {
    set wrong {}
    dict for {code value} $known_currents {
        if {![near $value [known_current $code] 1e-11]} {
            lappend wrong $code $value
        }
    }
    set wrong
} -result {}

test known-low {codes 0 and 1 are printed in nA} -body {
    list [near [dict get $known posst_code0_na] 0 1e-3] [near [dict get $known posst_code1_na] 2000 1e-3]
} -result {1 1}

test known-settled {a DAC without lag has not moved in the last microsecond of any code} -body {
    near [dict get $known settling_na] 0 1e-3
} -result 1

test known-powerdown {the power-down reads EN low, with the gate at VDD} -body {
    list [near [dict get $known powerdown_posst_na] 0.036 1e-6] [near [dict get $known powerdown_gate_v] 1.8 1e-6]
} -result {1 1}

test known-linearity {the step of 3 uA at code 128 is a DNL of 3/2.003922 - 1 in the linearity measure} -body {
    set env(SIGNOFF_DIR) $known_folder
    set output [exec [info nameofexecutable] [file join $root benches linearity.tcl]]
    unset env(SIGNOFF_DIR)
    list [regexp {dnl_lsb = (\S+)} $output -> dnl] [near $dnl [expr {3e-6 / (511e-6 / 255) - 1}] 1e-5] \
        [regexp {dnl_code = 128} $output]
} -result {1 1 1}

# input that must fail
test lagging {a DAC that has not settled fails the bench} -body {
    lassign [measure lagging] status figures currents output
    list $status [regexp {error: the excitation moved \S+ nA in the last microsecond} $output]
} -result {1 1}

test skipped-code {a count that skips code 32 fails the bench} -body {
    lassign [measure known {{min(s - 49, 255)} {min(s - 48, 255)}}] status figures currents output
    list $status [regexp {error: the code inputs read 33 at the end of code 32} $output]
} -result {1 1}

test short {a transient that ends before code 255 fails the bench} -body {
    lassign [measure known {{tran 1u 1525u} {tran 1u 1500u}}] status figures currents output
    list $status [regexp {error: the transient read \d+ of the 256 codes} $output]
} -result {1 1}

test no-gate {a circuit without the node gate gives no power-down figures} -body {
    lassign [measure no_gate] status figures currents output
    list [dict exists $figures powerdown_gate_v] [regexp {xdac.gate} $output]
} -result {0 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
