package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root benches linearity.tcl]
set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    linearity_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Run the post script on one case, copied to run.log in a folder of its own.
# Returns the exit status and the figures, or the message on failure.
proc post {name} {
    global cases scratch script tclsh env
    set folder [file join $scratch $name]
    file mkdir $folder
    if {$name ne "absent"} {
        file copy -force [file join $cases linearity_$name.log] [file join $folder run.log]
    }
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec $tclsh $script 2>@1} output]
    unset env(SIGNOFF_DIR)
    if {$status} {
        return [list 1 $output]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list 0 $figures]
}

proc figure {name figure} {
    lassign [post $name] status figures
    if {$status} {
        error "the post script failed on $name: $figures"
    }
    return [dict get $figures $figure]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# signed values from the procedures themselves
namespace eval inside {
    source $::script
}
proc signed {name kind code} {
    set result [inside::linearity [inside::read_points [file join $::cases linearity_$name.log]]]
    return [dict get $result $kind $code]
}

# normal operation
test ramp-dnl {a perfect ramp has no DNL} -body {
    near [figure ramp dnl_lsb] 0 1e-9
} -result 1

test ramp-inl {a perfect ramp has no INL} -body {
    near [figure ramp inl_lsb] 0 1e-9
} -result 1

test ramp-fullscale {the full scale is the current at code 255 in uA} -body {
    near [figure ramp fullscale_ua] 255 1e-6
} -result 1

test step-dnl {a step of 2 LSB is a DNL of exactly 1} -body {
    near [figure step dnl_lsb] 1 1e-6
} -result 1

test step-code {the 2 LSB step is reported at its upper code} -body {
    figure step dnl_code
} -result 100

test step-sign {a step larger than 1 LSB has a positive DNL} -body {
    near [signed step dnl 100] 1 1e-6
} -result 1

test bow-inl {a parabolic bow of 0.5 LSB at mid-scale gives an INL of 0.5} -body {
    near [figure bow inl_lsb] 0.5 1e-6
} -result 1

test bow-code {the bow's worst INL lies at mid-scale} -body {
    expr {[figure bow inl_code] in {127 128}}
} -result 1

test bow-sign {a bow above the endpoint line has a positive INL} -body {
    near [signed bow inl 64] [expr {0.5 * 64 * 191 / (127.0 * 128)}] 1e-6
} -result 1

test bow-dnl {the bow's DNL is largest at its ends} -body {
    near [figure bow dnl_lsb] [expr {0.5 * 254 / (127.0 * 128)}] 1e-6
} -result 1

# the worst code, whatever its sign and place
foreach {name code} {
    dnl_positive_first 60 dnl_positive_last 180
    dnl_negative_first 60 dnl_negative_last 180
} {
    test worst-$name "the DNL of 0.8 at code $code beats the 0.6 of the other sign" -body {
        list [near [figure $name dnl_lsb] 0.8 1e-6] [figure $name dnl_code]
    } -result [list 1 $code]
}

foreach {name code} {inl_positive_first 64 inl_negative_last 192} {
    test worst-$name "the INL of 0.5 at code $code beats the 0.3 of the other sign" -body {
        list [near [figure $name inl_lsb] 0.5 1e-6] [figure $name inl_code]
    } -result [list 1 $code]
}

test worst-signs {the reported worst keeps the sign of the case} -body {
    list [near [signed dnl_negative_last dnl 180] -0.8 1e-6] \
        [near [signed inl_negative_last inl 192] -0.5 1e-6]
} -result {1 1}

# input that must fail
foreach {name message} {
    absent "cannot read"
    missing_code "missing 77"
    repeated_code "code 77 appears twice"
    short "has 100 of the 256 codes"
    garbled_value "holds no current"
    nan_value "holds no current"
    no_value "is not \"stim_point CODE AMPERES\""
    beyond_range "beyond 255"
    flat "does not exceed"
    transient_op "transient op"
} {
    test fail-$name "the post script fails on $name" -body {
        lassign [post $name] status output
        list $status [string match "*$message*" $output]
    } -result {1 1}
}

test fail-unset {the post script fails without SIGNOFF_DIR} -body {
    list [catch {exec $tclsh $script 2>@1} output] [string match "*SIGNOFF_DIR*" $output]
} -result {1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
