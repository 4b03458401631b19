package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] current_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The current bench's own control block, with its probes moved to the cases' top-level nodes and
# each mirror unit's drain current read from a source of its own.
set bench [contents [file join $root benches current.sp]]
if {![regexp {\n(\.control\n.*\n\.endc)\n} $bench -> control]} {
    error "cannot find the control block of benches/current.sp"
}
set probes [list v(xdut.xbias.gate) v(bias_gate) v(xdut.ib_amp) v(ib_amp)]
for {set unit 16} {$unit >= 1} {incr unit -1} {
    lappend probes @m.xdut.xstim.xservo.xmirror.xmain$unit.msky130_fd_pr__pfet_01v8\[id\] vmain$unit#branch
}
set control [string map $probes $control]

# Run the control block on one case and return the exit status and the printed figures.
proc measure {name} {
    global cases scratch control
    set deck [file join $scratch $name.sp]
    set file [open $deck w]
    puts $file [contents [file join $cases current_$name.sp]]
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
test known-excitation {the sixteen units carry 500 uA} -body {
    near [dict get $known excitation_ua] 500 1e-3
} -result 1

test known-active {805 uA from VDD and 2 uA from VREFD less the excitation, IREF counted once} -body {
    near [dict get $known active_ua] 307 1e-3
} -result 1

test known-powerdown {40 nA from VDD, 10 nA from VREFD and 10 nA through the IREF pin's resistor} -body {
    near [dict get $known powerdown_ua] 0.06 1e-5
} -result 1

# input that must fail
test no-reference {a circuit without the reference source gives no currents} -body {
    lassign [measure no_reference] status figures output
    list [dict exists $figures active_ua] [dict exists $figures powerdown_ua] [regexp {vreference} $output]
} -result {0 0 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
