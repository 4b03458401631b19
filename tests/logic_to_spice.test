package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set generator [file join [file dirname $here] scripts logic_to_spice.tcl]
set cases [file join $here cases]
set cells [file join $cases logic_to_spice_cells.spice]
set work [makeDirectory logic_to_spice]

testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && [file isfile \
    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]}]

# Run the generator and return its exit code and its error output.
proc generate {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::generator {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc convert_case {name} {
    file delete -force [file join $::work out.spice]
    generate -cells $::cells [file join $::cases $name] [file join $::work out.spice]
}

# known answer

test tiny-1 {pins map by name and bus bits get their index} -body {
    set output [file join $work tiny.spice]
    set result [generate -cells $cells -source tiny.sv \
        [file join $cases logic_to_spice_tiny.v] $output]
    list $result [expr {[slurp $output] eq [slurp [file join $cases logic_to_spice_tiny.spice]]}]
} -result {{0 {}} 1}

test tiny-2 {the kit's own cell library gives the same netlist} -constraints kit -body {
    set output [file join $work tiny_kit.spice]
    set result [generate -source tiny.sv [file join $cases logic_to_spice_tiny.v] $output]
    list $result [expr {[slurp $output] eq [slurp [file join $cases logic_to_spice_tiny.spice]]}]
} -result {{0 {}} 1}

test constant-1 {constants become the supplies} -body {
    set result [convert_case logic_to_spice_constant.v]
    list $result [lsearch -all -inline -glob [split [slurp [file join $work out.spice]] \n] X*]
} -result {{0 {}} {{X_1_ vss vss vss vdd vdd y0 sky130_fd_sc_hd__inv_1} {X_2_ vdd vss vss vdd vdd y1 sky130_fd_sc_hd__inv_1}}}

# combinational cones

test cone-1 {a cone holds only the gates that drive its ports} -body {
    set output [file join $work cone.spice]
    set result [generate -cells $cells -source cone.sv -cone cone_gates z \
        [file join $cases logic_to_spice_cone.v] $output]
    list $result [expr {[slurp $output] eq [slurp [file join $cases logic_to_spice_cone.spice]]}]
} -result {{0 {}} 1}

test cone-2 {a cone that reaches a flop fails} -body {
    generate -cells $cells -cone cone_gates z,q \
        [file join $cases logic_to_spice_cone.v] [file join $work out.spice]
} -match glob -result {1 {logic_to_spice: error: the cone cone_gates reaches X_3_ (sky130_fd_sc_hd__dfrtp_1), which holds state}}

test cone-3 {a cone that names no port of the module fails} -body {
    generate -cells $cells -cone cone_gates w \
        [file join $cases logic_to_spice_cone.v] [file join $work out.spice]
} -match glob -result {1 {logic_to_spice: error: the cone cone_gates names port w, which the module does not have}}

test cone-4 {a cone without its port list fails} -body {
    generate -cells $cells -cone cone_gates
} -match glob -result {1 {logic_to_spice: error: -cone needs a name and a list of ports*}}

# inputs that must fail

test fail-1 {a missing netlist fails} -body {
    convert_case no_such_netlist.v
} -match glob -result {1 {logic_to_spice: error: netlist */no_such_netlist.v does not exist}}

test fail-2 {a missing cell library fails} -body {
    generate -cells [file join $cases no_such_cells.spice] \
        [file join $cases logic_to_spice_tiny.v] [file join $work out.spice]
} -match glob -result {1 {logic_to_spice: error: cell library */no_such_cells.spice does not exist}}

test fail-3 {a stray character fails with its line} -body {
    convert_case logic_to_spice_garbled.v
} -match glob -result {1 {logic_to_spice: error: *logic_to_spice_garbled.v:8: cannot parse "@"}}

test fail-4 {a truncated netlist fails} -body {
    convert_case logic_to_spice_truncated.v
} -match glob -result {1 {logic_to_spice: error: *logic_to_spice_truncated.v: the file ends early}}

test fail-5 {a cell missing from the library fails} -body {
    convert_case logic_to_spice_unknown_cell.v
} -match glob -result {1 {logic_to_spice: error: *:4: cell sky130_fd_sc_hd__inv_8 of _1_ is not in the cell library}}

test fail-6 {a pin that the cell does not have fails} -body {
    convert_case logic_to_spice_unknown_pin.v
} -match glob -result {1 {logic_to_spice: error: *:6: cell sky130_fd_sc_hd__inv_1 has no pin Z}}

test fail-7 {a pin left unconnected fails} -body {
    convert_case logic_to_spice_open_pin.v
} -match glob -result {1 {logic_to_spice: error: *:4: pin B of _1_ (sky130_fd_sc_hd__nand2_1) is not connected}}

test fail-8 {two ports on one node fail} -body {
    convert_case logic_to_spice_shorted_ports.v
} -match glob -result {1 {logic_to_spice: error: *:8: y\[1\] and y\[0\] would be one node, so buffer one of them in synthesis}}

test fail-10 {two nets that differ only in case fail} -body {
    convert_case logic_to_spice_case_clash.v
} -match glob -result {1 {logic_to_spice: error: n1 and N1 both become node n1}}

test fail-9 {a failure leaves no output} -body {
    convert_case logic_to_spice_garbled.v
    list [file exists [file join $work out.spice]] [file exists [file join $work out.spice.tmp]]
} -result {0 0}

# Take the counts before cleanupTests, which clears them, and exit non-zero on a failure.
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
removeDirectory logic_to_spice
cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
