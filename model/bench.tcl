package require Tcl 8.6

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable decks {dacs wake amplifier chain powerdown}

    # figures that each deck prints
    variable printed {
        dacs {stim_fullscale stim_zero stim_supply_fullscale trim_supply reference_current
              trim_centre trim_low trim_high bridge_top bridge_mid}
        wake {stim_settle_ns}
        amplifier {cds_gain cds_offset cds_trim_gain cds_drift}
        chain {channel_gain chain_current}
        powerdown {powerdown_current}
    }
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc model::read_file {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc model::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# figures of one log
# Every name must be printed once with a finite number. A log that reports an error, or an
# operating point that fell back to a transient, is refused whole.
proc model::figures {log names} {
    set values [dict create]
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {Transient op started} $line]} {
            error "$log: [string trim $line]"
        }
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $names} {
                continue
            }
            if {[dict exists $values $name]} {
                error "$log: $name is printed twice"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$log: $name reads \"$value\""
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$log: no $name"
        }
    }
    return $values
}

# capacitor areas between node pairs of one subcircuit
# Every unit is a cap_mim_m3_1, and all are the same square, so areas give the ratios.
proc model::capacitors {path subcircuit} {
    set inside 0
    set areas [dict create]
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subcircuit}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return $areas
        }
        if {[lsearch -exact $words sky130_fd_pr__cap_mim_m3_1] < 0} {
            continue
        }
        if {![regexp {^x\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$} \
                $line -> top bottom width length]} {
            error "$path: capacitor line not read: $line"
        }
        if {![dict exists $areas "$top $bottom"]} {
            dict set areas "$top $bottom" 0.0
        }
        dict set areas "$top $bottom" [expr {[dict get $areas "$top $bottom"] + double($width) * $length}]
    }
    error "$path: no subcircuit $subcircuit"
}

proc model::area {areas pair} {
    if {![dict exists $areas $pair]} {
        error "no capacitor between $pair"
    }
    return [dict get $areas $pair]
}

# the biquad's difference equations
# first integrator: s1 += input * AMP - feedback * OUT in phase 1
# second integrator: OUT = hold * OUT + coupling * s1 in phase 2, the damping capacitor taking charge as it settles
proc model::filter_coefficients {path} {
    set areas [capacitors $path biquad]
    set first [area $areas "sum1 stage1"]
    set second [area $areas "sum2 out"]
    set damping [area $areas "sum2_damp damp_left"]
    return [dict create \
        FILTER_INPUT [expr {[area $areas "sum1_in in_left"] / $first}] \
        FILTER_FEEDBACK [expr {[area $areas "sum1_fb fb_left"] / $first}] \
        FILTER_COUPLING [expr {[area $areas "sum2_pass pass_left"] / ($second + $damping)}] \
        FILTER_HOLD [expr {$second / ($second + $damping)}]]
}

# the model's parameters from the block figures
proc model::parameters {figures filter} {
    dict with figures {}

    # The sensor's half is 700 ohm with the sensor at 0 C, and the rest of the excitation
    # flows through the completion half.
    set completion [expr {$bridge_top / ($stim_fullscale - $bridge_top / 700.0)}]

    # The active current leaves out the excitation, as the specification's row does.
    set active [expr {$chain_current + $stim_supply_fullscale - $stim_fullscale + $trim_supply + $reference_current}]

    set parameters [dict create \
        STIM_ZERO $stim_zero \
        STIM_FULLSCALE $stim_fullscale \
        STIM_SETTLE_NS $stim_settle_ns \
        BRIDGE_OHM [expr {$completion / 2.0}] \
        TRIM_STEP [expr {($trim_high - $trim_low) / 255.0}] \
        TRIM_CENTRE $trim_centre \
        CDS_GAIN $cds_gain \
        CDS_TRIM_GAIN $cds_trim_gain \
        CDS_OFFSET $cds_offset]
    set parameters [dict merge $parameters $filter]
    dict set parameters ACTIVE_CURRENT $active
    dict set parameters POWERDOWN_CURRENT $powerdown_current
    return $parameters
}

proc model::parameter_file {path parameters} {
    set text "// Generated by model/bench.tcl from block simulations, do not edit.\n"
    dict for {name value} $parameters {
        append text [format "localparam real %s = %.12g;\n" $name $value]
    }
    write_file $path $text
}

# ngspice in the run folder
# HOME is the run folder, so that ngspice reads the .spiceinit written there and no other.
proc model::simulate {directory deck} {
    variable root
    set text [read_file [file join $root model $deck.sp]]
    set cells [file join [environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [string map [list @HEADER@ [file normalize [environment SIGNOFF_HEADER]] \
        @NETLIST@ [file normalize [environment SIGNOFF_NETLIST]] @CELLS@ $cells @ROOT@ $root] $text]
    write_file [file join $directory $deck.sp] $text

    set here [pwd]
    set home [expr {[info exists ::env(HOME)] ? $::env(HOME) : {}}]
    set ::env(HOME) $directory
    cd $directory
    set failed [catch {exec ngspice -b -o $deck.log $deck.sp >@ stderr 2>@ stderr} message]
    cd $here
    set ::env(HOME) $home
    if {$failed} {
        error "ngspice failed on $deck.sp: $message"
    }
    return [file join $directory $deck.log]
}

# the model on the top bench's stimulus
proc model::run_model {directory} {
    variable root
    if {![file readable [file join $directory durtrim_parameters.svh]]} {
        error "no durtrim_parameters.svh in $directory"
    }
    set sources [list [file join $root model top_bench.sv] [file join $root model durtrim_corner.sv] \
        [file join $root model durtrim_model.sv]]
    lappend sources {*}[lsort [glob [file join $root rtl *.sv]]]
    set program [file join $directory model.vvp]
    exec iverilog -g2012 -Wno-timescale -I $directory -o $program {*}$sources 2>@ stderr
    set output [exec vvp -n $program 2>@ stderr]
    write_file [file join $directory model.log] $output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(gain|settle_pct|ready_us|active_ua) (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "the model gives $name \"$value\""
            }
            dict set figures $name $value
        }
    }
    foreach name {gain settle_pct ready_us active_ua} {
        if {![dict exists $figures $name]} {
            error "the model printed no $name"
        }
    }
    return $figures
}

proc model::error_pct {model transistors} {
    if {$transistors == 0} {
        error "the transistors' gain is zero"
    }
    return [expr {100.0 * abs($model - $transistors) / abs($transistors)}]
}

proc model::main {} {
    variable root
    variable decks
    variable printed
    set directory [file normalize [environment SIGNOFF_DIR]]
    file mkdir $directory
    write_file [file join $directory .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"

    # block simulations
    set figures [dict create]
    foreach deck $decks {
        set log [simulate $directory $deck]
        set figures [dict merge $figures [figures $log [dict get $printed $deck]]]
    }

    # parameters
    set filter [filter_coefficients [file join $root spice biquad.spice]]
    set parameters [parameters $figures $filter]
    parameter_file [file join $directory durtrim_parameters.svh] $parameters

    # model against the transistors
    set model [run_model $directory]
    set gain [dict get $model gain]
    set transistors [dict get $figures channel_gain]
    puts stderr "model: transistor channel gain $transistors, model settle [dict get $model settle_pct] %,\
        READY at [dict get $model ready_us] us, active [dict get $model active_ua] uA"
    puts [format "gain = %.6f" $gain]
    puts [format "gain_error_pct = %.4f" [error_pct $gain $transistors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
