package require Tcl 8.6

# reading timing, sampled late in each amplify phase (the clock's low half)
# The operating point is the settled autozero phase, so the clock falls 0.1 us after it and the
# reading is taken 2.4 us into the amplify phase, 0.1 us before the clock rises again.
set clock_period 5e-6
set sample_offset 2.5e-6
set stop_time 2.55e-6
set time_step 50e-9
set samples 1

# trim settings
# The bridge balances with the sensor at 0 C. The known step warms the sensor by 10 K, and the
# target of 150 uV/K at the bridge gives 3 mV/K at OUT.
set known_step 10
set target_sensitivity 150e-6
set trim_temp 27
set trim_vdd 1.8
set corner_temps {-40 125}
set corner_vdds {1.62 1.98}

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval spice {
    variable channel {}
    variable transcript {}
    variable count 0
    variable event {}
    variable quiet 0
}

proc spice::start {deck directory} {
    variable channel
    variable transcript
    set transcript [open [file join $directory ngspice.log] w]

    # Run ngspice in the work folder with HOME there too, since it reads a .spiceinit there
    # and keeps its command history in HOME.
    set here [pwd]
    set home [expr {[info exists ::env(HOME)] ? $::env(HOME) : {}}]
    cd $directory
    set ::env(HOME) $directory
    set code [catch {open |[list ngspice -p $deck 2>@1] r+} result]
    cd $here
    if {$home eq {}} {
        unset ::env(HOME)
    } else {
        set ::env(HOME) $home
    }
    if {$code} {
        error "ngspice does not start: $result"
    }
    set channel $result
    fconfigure $channel -blocking 0 -buffering line -translation lf

    # loading
    set lines [send {} "loading $deck"]
    check $lines "loading $deck"
    if {[lsearch -regexp $lines {^Circuit: }] < 0} {
        error "ngspice loaded no circuit from $deck"
    }
}

# Send commands and an echo marker, and return the lines printed before the marker.
proc spice::send {commands {what {}}} {
    variable channel
    variable count
    incr count
    set marker "@@trim_bench_marker_$count"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel
    if {$what eq {}} {
        set what "\"[join $commands {; }]\""
    }
    return [collect $marker $what]
}

# Read up to the marker, or to the end when the marker is empty.
proc spice::collect {marker what} {
    variable channel
    variable transcript
    variable event
    variable quiet
    set lines {}
    while {1} {
        if {[gets $channel line] >= 0} {
            if {!$quiet || [regexp {^ngspice [0-9]+ -> } $line]} {
                puts $transcript $line
            }
            if {$marker ne {} && $line eq $marker} {
                if {$quiet} {
                    puts $transcript "([llength $lines] lines of output left out of this transcript)"
                }
                return $lines
            }
            if {![regexp {^ngspice [0-9]+ -> } $line]} {
                lappend lines $line
            }
            continue
        }
        if {[eof $channel]} {
            if {$marker eq {}} {
                return $lines
            }
            set said [lrange [lsearch -all -inline -regexp $lines {\S}] end-2 end]
            error "ngspice ended during $what: [join [lmap line $said {string trim $line}] { / }]"
        }
        set event {}
        fileevent $channel readable [list set [namespace current]::event readable]
        vwait [namespace current]::event
        fileevent $channel readable {}
    }
}

proc spice::check {lines what} {
    set pattern {(?i)(^|[^a-z])error|aborted|fatal|failed!|timestep too small|transient op started|there aren't any circuits}
    foreach line $lines {
        if {[regexp $pattern $line]} {
            error "ngspice failed at $what: [string trim $line]"
        }
    }
}

proc spice::run {commands} {
    set lines [send $commands]
    check $lines [join $commands {; }]
    return $lines
}

# Run commands whose output is too long for the transcript.
proc spice::query {commands} {
    variable quiet
    set quiet 1
    set code [catch {run $commands} result options]
    set quiet 0
    return -options $options $result
}

proc spice::measure {name command} {
    set lines [run [list $command]]
    set values {}
    foreach line $lines {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "ngspice gave no single value for \"$command\": [join $lines { / }]"
    }
    set value [lindex $values 0]
    if {![trim::finite $value]} {
        error "ngspice gave \"$value\" for \"$command\""
    }
    return [expr {double($value)}]
}

proc spice::stop {} {
    variable channel
    variable transcript
    puts $channel quit
    flush $channel
    collect {} quit

    # A pipe closed in blocking mode reports the exit status of ngspice.
    fconfigure $channel -blocking 1
    set code [catch {close $channel} result]
    set channel {}
    close $transcript
    set transcript {}
    if {$code} {
        error "ngspice quit with an error: $result"
    }
}

proc spice::kill {} {
    variable channel
    variable transcript
    if {$channel ne {}} {
        foreach process [pid $channel] {
            catch {exec kill $process}
        }

        # Close in blocking mode so that the killed ngspice is reaped.
        catch {fconfigure $channel -blocking 1}
        catch {close $channel}
        set channel {}
    }
    if {$transcript ne {}} {
        catch {close $transcript}
    }
}

namespace eval channel {
    variable pending [dict create stim 0 trim 0 bridge balanced temp 27 vdd 1.8]
    variable applied {}
    variable label trim
    variable readings {}
    variable bridge_nodes 0
    variable last_bridge {}
    variable known_states [dict create]
    variable transistors {}
    variable starts_set [dict create]
    variable start_points [dict create]
    variable last_point {}
    variable start_tolerance 1e-3
    variable approach_steps 2
}

proc channel::code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "code \"$code\" is not 0..255"
    }
    return $code
}

proc channel::condition {temp vdd} {
    variable pending
    dict set pending temp $temp
    dict set pending vdd $vdd
}

# Return the source values of a channel state, with its temperature under the name temp.
proc channel::sources {state} {
    set vdd [dict get $state vdd]
    set values [dict create vsupply $vdd]
    foreach {name source} {stim vstim trim vtrim} {
        set code [dict get $state $name]
        for {set bit 0} {$bit < 8} {incr bit} {
            dict set values $source$bit [expr {(($code >> $bit) & 1) * $vdd}]
        }
    }
    dict set values vtemperature [expr {[dict get $state bridge] eq "known" ? $::known_step : 0}]
    dict set values temp [dict get $state temp]
    return $values
}

# Alter sources rather than parameters, since a parameter takes effect only after a reset, which
# parses the whole netlist again. Every source of the circuit that follows the supply takes it from
# the node vdd, so a new supply alters vsupply alone.
proc channel::set_sources {values} {
    set commands {}
    dict for {source value} $values {
        if {$source eq "temp"} {
            lappend commands "option temp=$value"
        } else {
            lappend commands "alter $source dc = $value"
        }
    }
    spice::run $commands
}

proc channel::apply {} {
    variable pending
    set_sources [sources $pending]
}

# Keep each transistor's name and its drain, gate, source and body nodes.
proc channel::load {} {
    variable transistors
    set transistors {}
    foreach line [spice::query [list "listing expand"]] {
        if {[regexp {^\s*[0-9]+ : (m\S*) (\S+) (\S+) (\S+) (\S+) } $line -> name drain gate source body]} {
            lappend transistors [list $name $drain $gate $source $body]
        }
    }
}

# Return each transistor's drain, gate and body voltage from its source at the operating point.
proc channel::operating_starts {} {
    variable transistors
    set voltages [dict create 0 0.0]
    foreach line [spice::query [list "print all"]] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> node value]} {
            dict set voltages $node $value
        }
    }
    set starts [dict create]
    foreach transistor $transistors {
        lassign $transistor name drain gate source body
        foreach node [list $drain $gate $source $body] {
            if {![dict exists $voltages $node] || ![trim::finite [dict get $voltages $node]]} {
                error "the operating point gave no voltage at node $node of $name"
            }
        }
        set start {}
        foreach node [list $drain $gate $body] {
            lappend start [expr {[dict get $voltages $node] - [dict get $voltages $source]}]
        }
        dict set starts $name $start
    }
    return $starts
}

# Set the transistors' initial voltages, which Newton iterations start from. A transistor missing
# from starts gets zeros, with which the model takes its own default voltages as after a reset.
# Others change only where they moved by more than the tolerance.
proc channel::set_starts {starts} {
    variable transistors
    variable start_tolerance
    variable starts_set
    set commands {}
    foreach transistor $transistors {
        set name [lindex $transistor 0]
        set start {0.0 0.0 0.0}
        if {[dict exists $starts $name]} {
            set start [dict get $starts $name]
        }
        set now {0.0 0.0 0.0}
        if {[dict exists $starts_set $name]} {
            set now [dict get $starts_set $name]
        }
        set moved 0
        foreach value $start was $now {
            if {abs($value - $was) > $start_tolerance || ($value == 0 && $was != 0)} {
                set moved 1
            }
        }
        if {$moved} {
            dict set starts_set $name $start
            lappend commands "alter @$name\[ic\] = \[ [join [lmap value $start {format %.9g $value}]] \]"
        }
    }
    spice::query $commands
}

# Take the operating point of the applied state and keep its transistor voltages.
# The first one starts with gmin stepping, as after a reset. Every later one starts Newton
# iterations from the transistor voltages of the last operating point at its temperature and
# supply, or of the last one at all, and approaches a new temperature, supply or STIM through an
# operating point halfway, since single steps there mostly failed. Where the iterations fail,
# ngspice goes on to gmin stepping from the same voltages. Either way the solution is the one that
# gmin stepping alone reaches, since the circuit has one.
proc channel::operating_point {} {
    variable applied
    variable start_points
    variable last_point
    variable approach_steps
    set condition [list [dict get $applied temp] [dict get $applied vdd]]
    if {$last_point eq {}} {
        spice::run [list "option noopiter=1" "delete all" op]
    } else {
        set origin $last_point
        if {[dict exists $start_points $condition]} {
            set origin [dict get $start_points $condition]
        }
        set_starts [dict get $origin starts]
        set from [sources [dict get $origin state]]
        set to [sources $applied]
        set steps 1
        foreach key {temp vdd stim} {
            if {[dict get $origin state $key] != [dict get $applied $key]} {
                set steps $approach_steps
            }
        }
        for {set step 1} {$step <= $steps} {incr step} {
            set between [dict create]
            dict for {name value} $to {
                set was [dict get $from $name]
                dict set between $name [expr {$was + ($value - $was) * double($step) / $steps}]
            }
            set_sources $between
            spice::run [list "option noopiter=0" "delete all" op]
            if {$step < $steps} {
                set_starts [operating_starts]
            }
        }
    }
    set point [dict create state $applied starts [operating_starts]]
    set_starts [dict get $point starts]
    dict set start_points $condition $point
    set last_point $point
}

proc channel::tester {action args} {
    variable pending
    variable applied
    switch -- $action {
        stim - trim {
            if {[llength $args] != 1} {
                error "tester $action needs one code"
            }
            dict set pending $action [code [lindex $args 0]]
        }
        bridge {
            if {[lindex $args 0] ni {balanced known} || [llength $args] != 1} {
                error "tester bridge needs balanced or known, not \"$args\""
            }
            dict set pending bridge [lindex $args 0]
        }
        wake {
            apply
            set applied $pending
        }
        read {
            return [read]
        }
        default {
            error "tester has no action \"$action\""
        }
    }
}

proc channel::read {} {
    variable applied
    variable label
    variable readings
    variable bridge_nodes
    variable last_bridge
    if {$applied eq {}} {
        error "a reading before the first wake"
    }

    # Every reading starts from the operating point of its state, so a state already read
    # gives the same reading and is not simulated again.
    variable known_states
    set state [list [dict get $applied stim] [dict get $applied trim] [dict get $applied bridge] \
        [dict get $applied temp] [dict get $applied vdd]]
    if {[dict exists $known_states $state]} {
        lassign [dict get $known_states $state] output last_bridge
        lappend readings [dict merge $applied [dict create label $label output $output sig_mid $last_bridge]]
        return [format %.9e $output]
    }

    operating_point

    # transient from the operating point
    set lines [spice::run [list "option noopiter=0" "save v(amp) v(vrefd) v(sig) v(mid)" \
        "tran $::time_step $::stop_time"]]
    if {![regexp {No\. of Data Rows : ([0-9]+)} [join $lines \n] -> rows] || $rows == 0} {
        error "the transient gave no data: [join $lines { / }]"
    }

    # nodes
    set vectors {}
    foreach line [spice::run display] {
        if {[regexp {^\s+(\S+)\s+: } $line -> vector]} {
            lappend vectors $vector
        }
    }
    foreach node {amp vrefd} {
        if {$node ni $vectors} {
            error "the circuit has no node $node"
        }
    }
    set bridge_nodes [expr {"sig" in $vectors && "mid" in $vectors}]

    # amplify phase samples
    spice::run [list "let trim_output = v(amp) - v(vrefd)"]
    set last [expr {int(floor(($::stop_time - $::sample_offset) / $::clock_period))}]
    set sum 0.0
    for {set sample 0} {$sample < $::samples} {incr sample} {
        set time [expr {($last - $sample) * $::clock_period + $::sample_offset}]
        if {$time < 0} {
            error "the transient of $::stop_time s holds fewer than $::samples clock periods"
        }
        set sum [expr {$sum + [spice::measure sample_$sample \
            "meas tran sample_$sample find trim_output at=$time"]}]
    }
    set output [expr {$sum / $::samples}]
    set last_bridge {}
    if {$bridge_nodes} {
        spice::run [list "let trim_bridge = v(sig) - v(mid)"]
        set time [expr {$last * $::clock_period + $::sample_offset}]
        set last_bridge [spice::measure bridge_sample \
            "meas tran bridge_sample find trim_bridge at=$time"]
    }
    spice::run [list "destroy all"]

    dict set known_states $state [list $output $last_bridge]
    lappend readings [dict merge $applied [dict create label $label output $output sig_mid $last_bridge]]
    return [format %.9e $output]
}

# Return the bridge-referred reading in volts at the given codes and condition.
proc channel::reading {name trim stim temp vdd {bridge balanced}} {
    variable label
    variable last_bridge
    set label $name
    condition $temp $vdd
    set value [trim::reading channel::tester $trim $stim $bridge]
    return [list $value $last_bridge]
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

proc table {path corner} {
    set file [open $path w]
    puts $file "Readings at corner $corner, trimmed at $::trim_temp C and $::trim_vdd V."
    puts $file [format "%-10s %6s %5s %5s %5s %-9s %14s %12s %12s" \
        reading temp vdd stim trim bridge "amp-vrefd V" "offset uV" "sig-mid uV"]
    foreach reading $channel::readings {
        dict with reading {}
        set sig_mid [expr {$sig_mid eq {} ? "-" : [format %.3f [expr {1e6 * $sig_mid}]]}]
        puts $file [format "%-10s %6s %5s %5d %5d %-9s %14.6e %12.3f %12s" \
            $label $temp $vdd $stim $trim $bridge $output [expr {1e6 * $output / $trim::gain}] $sig_mid]
    }
    close $file
}

proc main {} {
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set directory [file normalize [environment SIGNOFF_DIR]]
    set circuit [file normalize [file join benches trim_circuit.sp]]

    # The circuit's decoders are kit cells, which the netlist of own cells leaves out.
    set cells [file join [environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    foreach path [list $header $netlist $circuit $cells] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    file mkdir $directory

    # deck
    set deck [file join $directory trim_bench.sp]
    set file [open $deck w]
    puts $file "* trim bench"
    puts $file ".include \"$header\""
    puts $file ".include \"$netlist\""
    puts $file ".include \"$cells\""
    puts $file ".include \"$circuit\""
    puts $file ".control"
    puts $file "set num_threads=1"
    puts $file ".endc"
    puts $file ".end"
    close $file

    spice::start $deck $directory
    spice::run [list "option noinit"]
    channel::load

    # trim at 27 C and 1.8 V
    channel::condition $::trim_temp $::trim_vdd
    set result [trim::run channel::tester $::known_step $::target_sensitivity]
    set trim_code [dict get $result trim]
    set stim_code [dict get $result stim]

    # trimmed offset over temperature and supply
    lassign [channel::reading trimmed $trim_code $stim_code $::trim_temp $::trim_vdd] \
        trimmed bridge_27
    set worst [expr {abs($trimmed)}]

    # output per kelvin of the sensor at the chosen stimulus
    lassign [channel::reading "known step" $trim_code $stim_code $::trim_temp $::trim_vdd known] known
    set output_per_kelvin [expr {$trim::gain * ($known - $trimmed) / $::known_step}]

    set bridge_125 {}
    foreach temp $::corner_temps {
        foreach vdd $::corner_vdds {
            lassign [channel::reading corner $trim_code $stim_code $temp $vdd] offset bridge
            set worst [expr {max($worst, abs($offset))}]
            if {$temp == 125} {
                set bridge_125 $bridge
            }
        }
    }

    # trim range
    foreach code [list 0 255 $trim::midscale] {
        lassign [channel::reading "code $code" $code $stim_code $::trim_temp $::trim_vdd] at($code)
    }
    set middle $at($trim::midscale)
    set span [expr {min($at(255) - $middle, $middle - $at(0))}]

    spice::stop
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
    table [file join $directory trim_readings.log] $corner

    puts [format "untrimmed_uv = %.3f" [expr {1e6 * $middle}]]
    puts [format "trimmed_uv = %.3f" [expr {1e6 * $worst}]]
    puts [format "span_mv = %.4f" [expr {1e3 * $span}]]
    puts "trim_code = $trim_code"
    puts "stim_code = $stim_code"
    puts [format "before_uv = %.3f" [expr {1e6 * [dict get $result before]}]]
    puts [format "sensitivity_uv_per_k = %.3f" [expr {1e6 * [dict get $result sensitivity]}]]
    puts [format "output_mv_per_k = %.4f" [expr {1e3 * $output_per_kelvin}]]
    if {$bridge_27 ne {} && $bridge_125 ne {}} {
        puts [format "sig_mid_27c_uv = %.3f" [expr {1e6 * $bridge_27}]]
        puts [format "sig_mid_125c_uv = %.3f" [expr {1e6 * $bridge_125}]]
    }
}

# A test may source the driver for its procedures, so the run starts only when tclsh runs it.
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[catch main message]} {
    spice::kill
    puts stderr "trim bench: $message"
    exit 1
}
exit 0
