proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

# The currents by code, from a log. Any other line of the log is ngspice's own.
# Refuse a log in which an op fell back to ngspice's transient op, whose result can be a
# servo still slewing.
proc read_points {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set currents [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {Transient op started} $line]} {
            error "line $number of $path shows an operating point taken from ngspice's transient op, which need not be a DC solution"
        }
        if {![regexp {^\s*stim_point(\s|$)} $line]} {
            continue
        }
        if {![regexp {^\s*stim_point\s+(\d+)\s+(\S+)\s*$} $line -> code value]} {
            error "line $number of $path is not \"stim_point CODE AMPERES\": $line"
        }
        scan $code %d code
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "line $number of $path holds no current: $value"
        }
        if {$code > 255} {
            error "line $number of $path has code $code, beyond 255"
        }
        if {[dict exists $currents $code]} {
            error "code $code appears twice in $path"
        }
        dict set currents $code [expr {double($value)}]
    }
    if {[dict size $currents] < 256} {
        set missing {}
        for {set code 0} {$code < 256} {incr code} {
            if {![dict exists $currents $code]} {
                lappend missing $code
            }
        }
        error "$path has [dict size $currents] of the 256 codes, missing [lrange $missing 0 9]"
    }
    return $currents
}

# Signed DNL and INL by code, in LSB of the endpoint line through codes 0 and 255.
proc linearity {currents} {
    set first [dict get $currents 0]
    set last [dict get $currents 255]
    set lsb [expr {($last - $first) / 255.0}]
    if {$lsb <= 0} {
        error "the current at code 255 does not exceed the current at code 0"
    }
    set dnl [dict create]
    set inl [dict create 0 0.0]
    for {set code 1} {$code < 256} {incr code} {
        set step [expr {[dict get $currents $code] - [dict get $currents [expr {$code - 1}]]}]
        dict set dnl $code [expr {$step / $lsb - 1.0}]
        dict set inl $code [expr {([dict get $currents $code] - $first) / $lsb - $code}]
    }
    return [dict create lsb $lsb dnl $dnl inl $inl]
}

# The code of the largest magnitude, the first one on a tie.
proc worst {values} {
    set found -1
    set largest -1.0
    dict for {code value} $values {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set found $code
        }
    }
    return $found
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    if {[catch {
        set currents [read_points [file join $env(SIGNOFF_DIR) run.log]]
        set result [linearity $currents]
    } message]} {
        fail $message
    }
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    set dnl_code [worst $dnl]
    set inl_code [worst $inl]

    puts [format "dnl_lsb = %.6g" [expr {abs([dict get $dnl $dnl_code])}]]
    puts "dnl_code = $dnl_code"
    puts [format "inl_lsb = %.6g" [expr {abs([dict get $inl $inl_code])}]]
    puts "inl_code = $inl_code"
    puts [format "fullscale_ua = %.6g" [expr {[dict get $currents 255] * 1e6}]]
}
