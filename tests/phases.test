package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] phases_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The phases bench's own control block.
set bench [contents [file join $root benches phases.sp]]
if {![regexp {\n(\.control\n.*\n\.endc)\n} $bench -> control]} {
    error "cannot find the control block of benches/phases.sp"
}

# Run the control block on one case and return the exit status, the printed figures and the output.
proc measure {name} {
    global cases scratch control
    set deck [file join $scratch $name.sp]
    set file [open $deck w]
    puts $file "Phase case $name"
    puts $file [contents [file join $cases phases_$name.sp]]
    puts $file $control
    puts $file .end
    close $file
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+_ps) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $status $figures $output]
}

proc near {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) <= 0.1}
}

proc gaps {figures} {
    set result {}
    foreach name {amp_1to2_ps amp_2to1_ps filt_1to2_ps filt_2to1_ps nonoverlap_ps} {
        lappend result [expr {[dict exists $figures $name] ? [dict get $figures $name] : "missing"}]
    }
    return $result
}

proc matches {figures expected} {
    set result {}
    foreach value [gaps $figures] want $expected {
        lappend result [near $value $want]
    }
    return $result
}

# normal operation
test known {the least gap of each direction, and the worst in the first, amp 1 to 2} -body {
    lassign [measure known] status figures output
    matches $figures {250 350 500 300 250}
} -result {1 1 1 1 1}

test reversed {the PMOS gates set each gap, and the worst is the last, filt 2 to 1} -body {
    lassign [measure reversed] status figures output
    matches $figures {300 350 400 200 200}
} -result {1 1 1 1 1}

test overlap {phases that overlap give a negative gap} -body {
    lassign [measure overlap] status figures output
    matches $figures {300 -150 300 250 -150}
} -result {1 1 1 1 1}

# input that must fail
test no-node {a missing phase node gives no figure} -body {
    lassign [measure no_node] status figures output
    list [dict size $figures] [regexp {no such vector as 'v\(filt2eb\)'} $output]
} -result {0 1}

test lost-edge {a phase that misses its edge gives no figure} -body {
    lassign [measure lost_edge] status figures output
    list [dict size $figures] [regexp {an edge missed its clock edge} $output]
} -result {0 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
