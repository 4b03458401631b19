package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    trim_bench_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# driver settings
set driver [file join $root trim bench.tcl]
set text [contents $driver]
foreach name {known_step target_sensitivity} {
    if {![regexp "\nset $name (\\S+)\n" $text -> value]} {
        error "cannot find $name in $driver"
    }
    set $name $value
}

proc write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Copy the driver and a circuit into a project root of its own and run it there.
# Settings replace the driver's own in that copy.
proc bench {name circuit header {variables {}} {settings {}}} {
    global root scratch tclsh
    set project [file join $scratch $name]
    file mkdir [file join $project trim] [file join $project benches]
    file copy [file join $root trim trim.tcl] [file join $project trim]
    set driver [contents [file join $root trim bench.tcl]]
    dict for {setting value} $settings {
        if {[regsub "\nset $setting \[^\n\]+\n" $driver "\nset $setting $value\n" driver] != 1} {
            error "the driver has no single setting $setting"
        }
    }
    write [file join $project trim bench.tcl] $driver
    write [file join $project benches trim_circuit.sp] $circuit

    set environment [dict merge [dict create \
        SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $::cases trim_netlist_empty.sp] \
        SIGNOFF_DIR [file join $project run] \
        SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_CORNER tt] $variables]
    set saved [dict create]
    dict for {key value} $environment {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        if {$value eq {}} {
            unset -nocomplain ::env($key)
        } else {
            set ::env($key) $value
        }
    }
    set here [pwd]
    cd $project
    set errors [file join $project stderr.txt]
    set code [catch {exec $tclsh trim/bench.tcl 2> $errors} output]
    cd $here
    foreach key [dict keys $environment] {
        if {[dict exists $saved $key]} {
            set ::env($key) [dict get $saved $key]
        } else {
            unset -nocomplain ::env($key)
        }
    }
    set message [contents $errors]
    return [dict create code $code output $output message [string trim $message]]
}

proc figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc behavioural {values} {
    set text [contents [file join $::cases trim_circuit_behavioural.sp]]
    dict for {name value} $values {
        if {[regsub "(\\s)$name=\\S+" $text "\\1$name=$value" text] != 1} {
            error "the behavioural circuit has no single parameter $name"
        }
    }
    return $text
}

# The bridge-referred offset of the behavioural circuit, from its netlist.
proc offset {values trim stim sensor_temp temp vdd} {
    dict with values {}
    set current [expr {2e-6 * $stim}]
    set sensor [expr {350.0 * (1 + 3.85e-3 * $sensor_temp)}]
    set reference [expr {350.0 * (1 + $mismatch)}]
    set left [expr {350.0 + $sensor}]
    set right [expr {350.0 + $reference}]
    set bridge [expr {$current * ($right * $sensor - $left * $reference) / ($left + $right)}]
    set vtrim [expr {$trim_low + ($trim_high - $trim_low) / 255.0 * $trim}]
    return [expr {$bridge + $offset * (1 + $drift * ($temp - 27)) \
        + $supply_shift * ($vdd - 1.8) + 5.0 * $vtrim / 20.0}]
}

proc nearest {values stim} {
    set best 0
    for {set code 1} {$code < 256} {incr code} {
        if {abs([offset $values $code $stim 0 27 1.8])
                < abs([offset $values $best $stim 0 27 1.8])} {
            set best $code
        }
    }
    return $best
}

proc expected {values} {
    set sensitivity [expr {([offset $values 128 255 $::known_step 27 1.8]
        - [offset $values 128 255 0 27 1.8]) / $::known_step}]
    set ratio [expr {255 * $::target_sensitivity / $sensitivity}]
    if {abs($ratio - floor($ratio) - 0.5) < 0.01} {
        error "stimulus code $ratio lies too near a rounding tie for a known answer"
    }
    set stim [expr {min(255, max(1, round($ratio)))}]
    set trim [nearest $values $stim]
    set worst [expr {abs([offset $values $trim $stim 0 27 1.8])}]
    set per_kelvin [expr {20 * ([offset $values $trim $stim $::known_step 27 1.8]
        - [offset $values $trim $stim 0 27 1.8]) / $::known_step}]
    foreach temp {-40 125} {
        foreach vdd {1.62 1.98} {
            set worst [expr {max($worst, abs([offset $values $trim $stim 0 $temp $vdd]))}]
        }
    }
    set middle [offset $values 128 $stim 0 27 1.8]
    set span [expr {min([offset $values 255 $stim 0 27 1.8] - $middle,
        $middle - [offset $values 0 $stim 0 27 1.8])}]
    return [dict create stim_code $stim trim_code $trim \
        untrimmed_uv [expr {1e6 * $middle}] trimmed_uv [expr {1e6 * $worst}] \
        span_mv [expr {1e3 * $span}] output_mv_per_k [expr {1e3 * $per_kelvin}]]
}

proc compare {figures expected} {
    set misses {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
            continue
        }
        set got [dict get $figures $name]
        set tolerance [expr {[string match *_mv $name] ? 1e-4 : 0.01}]
        if {abs($got - $value) > $tolerance} {
            lappend misses "$name $got, not $value"
        }
    }
    return $misses
}

set known_values [dict create offset 0.6m mismatch -8m drift 1m supply_shift 50u \
    trim_low -50m trim_high 54m]
set known_numbers [dict create offset 0.6e-3 mismatch -8e-3 drift 1e-3 supply_shift 50e-6 \
    trim_low -50e-3 trim_high 54e-3]

test known-answer {the behavioural circuit gives the codes and figures of its own formula} -body {
    set run [bench known [behavioural $known_values] [file join $cases trim_header_typical.sp]]
    set expected [expected $known_numbers]
    list [dict get $run code] [compare [figures [dict get $run output]] $expected] \
        [expr {[nearest $known_numbers 255] != [dict get $expected trim_code]}]
} -result {0 {} 1}

test corner-header {a header at another corner still trims at 27 C and 1.8 V} -body {
    set typical [bench typical [behavioural $known_values] [file join $cases trim_header_typical.sp]]
    set cold [bench cold [behavioural $known_values] [file join $cases trim_header_cold.sp]]
    list [dict get $cold code] [expr {[dict get $cold output] eq [dict get $typical output]}]
} -result {0 1}

test readings-table {the readings go to a table in the work folder} -body {
    bench table [behavioural $known_values] [file join $cases trim_header_typical.sp]
    set table [file join $scratch table run trim_readings.log]
    set lines [split [string trim [contents $table]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1 0]
} -result {21 {Readings at corner tt, trimmed at 27 C and 1.8 V.} reading}

test repeated-state {a state read twice is simulated once} -body {
    bench repeated [behavioural $known_values] [file join $cases trim_header_typical.sp]
    set table [split [string trim [contents [file join $scratch repeated run trim_readings.log]]] \n]
    set transcript [contents [file join $scratch repeated run ngspice.log]]
    list [expr {[llength $table] - 2}] [regexp -all {\-> tran } $transcript]
} -result {19 17}

# A transistor stage beside the behavioural channel carries its operating point from reading to
# reading, and the channel reads as without it. Of the 17 readings, the one at the chosen STIM and
# the four at new temperatures or supplies are approached in two operating points each.
set stage {
.model stage_nmos nmos level=1 vto=0.5 kp=100u
rtop vdd gate 100k
rbottom gate 0 100k
rdrain vdd drain 10k
mstage drain gate 0 0 stage_nmos w=2u l=1u
}

test starts-transistor {later operating points start from the transistor voltages of the last} -body {
    set run [bench transistor "[behavioural $known_values]$stage" [file join $cases trim_header_typical.sp]]
    set transcript [contents [file join $scratch transistor run ngspice.log]]
    list [dict get $run code] [compare [figures [dict get $run output]] [expected $known_numbers]] \
        [regexp -all -line {\-> op$} $transcript] [regexp -all {option noopiter=1} $transcript] \
        [expr {[regexp -all {alter @mstage\[ic\]} $transcript] > 0}]
} -result {0 {} 22 1 1}

# Every failure must exit non-zero, say why on stderr and print no figure.
proc failure {run} {
    list [expr {[dict get $run code] != 0}] [dict size [figures [dict get $run output]]] \
        [dict get $run message]
}

proc circuit {name} {
    return [contents [file join $::cases $name]]
}

test fails-no-amp {a circuit without the node amp fails} -body {
    failure [bench no_amp [circuit trim_circuit_no_amp.sp] \
        [file join $cases trim_header_typical.sp]]
} -result {1 0 {trim bench: the circuit has no node amp}}

test fails-nan {a circuit whose output has no value fails} -body {
    failure [bench nan [circuit trim_circuit_nan.sp] [file join $cases trim_header_typical.sp]]
} -match glob -result {1 0 {trim bench: ngspice failed at *op: *out of range for sqrt}}

test fails-parameter {a circuit without a trim bit fails} -body {
    failure [bench no_trim7 [circuit trim_circuit_no_trim7.sp] \
        [file join $cases trim_header_typical.sp]]
} -match glob -result {1 0 {trim bench: ngspice failed at alter*: Error: no such device or model name vtrim7*}}

test fails-header {a header that names a missing kit fails} -body {
    failure [bench nokit [behavioural $known_values] [file join $cases trim_header_nokit.sp]]
} -match glob -result {1 0 {trim bench: ngspice ended during loading *Could not find include file nokit/models.spice*}}

test fails-unset {an unset header variable fails} -body {
    failure [bench unset [behavioural $known_values] {} {SIGNOFF_HEADER {}}]
} -result {1 0 {trim bench: SIGNOFF_HEADER is not set}}

test fails-no-ngspice {a machine without ngspice fails} -body {
    set empty [file join $scratch empty_path]
    file mkdir $empty
    failure [bench no_ngspice [behavioural $known_values] [file join $cases trim_header_typical.sp] \
        [list PATH $empty]]
} -match glob -result {1 0 {trim bench: ngspice does not start: *}}

test fails-overflow {an output out of range fails} -body {
    failure [bench overflow [behavioural [dict create trim_low 1e308 trim_high 1e308]] \
        [file join $cases trim_header_typical.sp]]
} -match glob -result {1 0 {trim bench: ngspice failed at *op: *out of range*}}

# starting voltages
# The driver runs in an interpreter of its own, where canned lines stand for the output of ngspice
# and the commands sent are kept.
proc driver {} {
    set child [interp create]
    $child eval [list source $::driver]
    $child eval {
        set ::canned {}
        set ::sent {}
        proc spice::query {commands} {
            lappend ::sent {*}$commands
            return $::canned
        }
    }
    return $child
}

set listing {
    * trim bench
    12 : vsupply vdd 0 1.8
    40 : m.xamp.xn.msky130_fd_pr__nfet_01v8 out in 0 0 xamp.xn:nshort_model l= 1.5e-01 w= 1e+00
    41 : m.xamp.xp.msky130_fd_pr__pfet_01v8 out in vdd vdd xamp.xp:pshort_model l= 1.5e-01 w= 2e+00
    42 : m.xdec.x0.msky130_fd_pr__nfet_01v8 0 xdec.a_27_47# therm3 0 xdec.x0:nshort_model l= 1.5e-01
    50 : c1 out 0 1e-15
}
set voltages {
    out = 1.2000000000e+00
    in = 5.0000000000e-01
    vdd = 1.8000000000e+00
    xdec.a_27_47# = 1.8000000000e+00
    therm3 = 1.0000000000e-03
    vsupply#branch = -1.0000000000e-04
}

proc starts {listing voltages} {
    set child [driver]
    $child eval [list set ::canned [split $listing \n]]
    $child eval channel::load
    $child eval [list set ::canned [split $voltages \n]]
    set code [catch {$child eval channel::operating_starts} result]
    interp delete $child
    if {$code} {
        return -code error $result
    }
    set rounded {}
    dict for {name start} $result {
        lappend rounded $name [lmap value $start {format %.4f $value}]
    }
    return $rounded
}

# Drain, gate and body count from the source, with ground at 0 V and a PMOS negative.
test starts-known {each transistor starts from its terminal voltages at the operating point} -body {
    starts $listing $voltages
} -result {m.xamp.xn.msky130_fd_pr__nfet_01v8 {1.2000 0.5000 0.0000} m.xamp.xp.msky130_fd_pr__pfet_01v8 {-0.6000 -1.3000 0.0000} m.xdec.x0.msky130_fd_pr__nfet_01v8 {-0.0010 1.7990 -0.0010}}

test starts-missing-node {a terminal without a voltage fails} -body {
    starts $listing [regsub {\n\s*in = [^\n]*} $voltages {}]
} -returnCodes error \
    -result {the operating point gave no voltage at node in of m.xamp.xn.msky130_fd_pr__nfet_01v8}

test starts-garbled {a voltage that is not a number fails} -body {
    starts $listing [regsub {therm3 = \S+} $voltages {therm3 = nan}]
} -returnCodes error \
    -result {the operating point gave no voltage at node therm3 of m.xdec.x0.msky130_fd_pr__nfet_01v8}

test starts-none {a circuit without transistors has no starts} -body {
    starts {    12 : vsupply vdd 0 1.8} $voltages
} -result {}

# Only a start that moved by more than 1 mV is sent again, and an empty set restores zeros.
test starts-sent {starting voltages are sent where they moved} -body {
    set child [driver]
    $child eval [list set ::canned [split $listing \n]]
    $child eval channel::load
    set first {m.xamp.xn.msky130_fd_pr__nfet_01v8 {1.2 0.5 0.0} m.xamp.xp.msky130_fd_pr__pfet_01v8 {-0.6 -1.3 0.0}}
    set second {m.xamp.xn.msky130_fd_pr__nfet_01v8 {1.2005 0.5 0.0} m.xamp.xp.msky130_fd_pr__pfet_01v8 {-0.6 -1.302 0.0}}
    set sent {}
    foreach starts [list $first $second {}] {
        $child eval {set ::sent {}}
        $child eval [list channel::set_starts $starts]
        lappend sent [join [$child eval {set ::sent}] { | }]
    }
    interp delete $child
    join $sent \n
} -result {alter @m.xamp.xn.msky130_fd_pr__nfet_01v8[ic] = [ 1.2 0.5 0 ] | alter @m.xamp.xp.msky130_fd_pr__pfet_01v8[ic] = [ -0.6 -1.3 0 ]
alter @m.xamp.xp.msky130_fd_pr__pfet_01v8[ic] = [ -0.6 -1.302 0 ]
alter @m.xamp.xn.msky130_fd_pr__nfet_01v8[ic] = [ 0 0 0 ] | alter @m.xamp.xp.msky130_fd_pr__pfet_01v8[ic] = [ 0 0 0 ]}

# A new temperature and supply are approached through the midpoint of every source, and a new
# trim code alone is taken in one operating point.
test approach-midpoint {a new condition is approached in two operating points} -body {
    set child [driver]
    $child eval {
        set ::sources {}
        proc spice::run {commands} {
            foreach command $commands {
                if {[regexp {^alter (vsupply|vstim1) dc = (\S+)$} $command -> name value]
                        || [regexp {^option (temp)=(\S+)$} $command -> name value]} {
                    lappend ::sources [format "%s %.4f" $name $value]
                }
                if {$command eq "op"} {
                    lappend ::sources op
                }
            }
        }
        set state {stim 255 trim 128 bridge balanced temp 27 vdd 1.8}
        set channel::last_point [dict create state $state starts {}]
        set channel::applied [dict merge $state {stim 225 temp -40 vdd 1.62}]
        channel::operating_point
        set new $::sources
        set ::sources {}
        set channel::applied [dict merge $channel::applied {trim 129}]
        channel::operating_point
        list $new $::sources
    }
} -result {{{vsupply 1.7100} {vstim1 0.9000} {temp -6.5000} op {vsupply 1.6200} {vstim1 0.0000} {temp -40.0000} op} {{vsupply 1.6200} {vstim1 0.0000} {temp -40.0000} op}}

set total $tcltest::numTests(Total)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
cleanupTests
file delete -force $scratch
if {$total == 0 || $failed > 0 || $skipped > 0} {
    exit 1
}
exit 0
