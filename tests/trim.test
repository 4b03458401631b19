package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]

# The bridge-referred reading of the linear plant is
#   offset + (mismatch + sensitivity * sensor) * stim / 255 + step * (trim - 128)
# where sensor is the known step in kelvin or 0, and its output is that times the gain.
oo::class create Linear {
    variable settings state

    constructor {args} {
        set settings [dict merge {
            offset 0 mismatch 0 sensitivity 4e-4 known_step 2.5 step 100e-6 gain 20
        } $args]
        set state [dict create stim 0 trim 0 bridge balanced]
    }

    method stim {code} {
        my code stim $code
    }

    method trim {code} {
        my code trim $code
    }

    method code {name code} {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "plant: $name code \"$code\" out of range"
        }
        dict set state $name $code
    }

    method bridge {kind} {
        if {$kind ni {balanced known}} {
            error "plant: bridge \"$kind\" unknown"
        }
        dict set state bridge $kind
    }

    method wake {} {}

    method output {} {
        dict with settings {}
        set stim [dict get $state stim]
        set trim [dict get $state trim]
        set sensor [expr {[dict get $state bridge] eq "known" ? $known_step : 0.0}]
        set bridge [expr {$offset + ($mismatch + $sensitivity * $sensor) * $stim / 255.0 \
            + $step * ($trim - 128)}]
        return [expr {$gain * $bridge}]
    }

    method read {} {
        return [my output]
    }
}

# The settling plant shows the output of its last wake.
oo::class create Settling {
    superclass Linear
    variable shown

    constructor {args} {
        next {*}$args
        set shown [my output]
    }

    method wake {} {
        set shown [my output]
    }

    method read {} {
        return $shown
    }
}

# The garbled plant returns text in place of its reading number at.
oo::class create Garbled {
    superclass Linear
    variable text at count

    constructor {garbage number args} {
        next {*}$args
        set text $garbage
        set at $number
        set count 0
    }

    method read {} {
        incr count
        if {$count == $at} {
            return $text
        }
        return [next]
    }
}

# The recording plant keeps every call in order.
oo::class create Recording {
    superclass Linear
    variable calls

    constructor {args} {
        next {*}$args
        set calls {}
    }

    method stim {code} { lappend calls [list stim $code]; next $code }
    method trim {code} { lappend calls [list trim $code]; next $code }
    method bridge {kind} { lappend calls [list bridge $kind]; next $kind }
    method wake {} { lappend calls wake; next }
    method read {} { lappend calls read; next }
    method calls {} { return $calls }
}

# A tester that drops wake stands for a procedure that never wakes the channel.
proc skip_wake {plant action args} {
    if {$action ne "wake"} {
        return [$plant $action {*}$args]
    }
}

proc trimmed {plant {known_step 2.5} {target 2.4e-4}} {
    set result [trim::run $plant $known_step $target]
    $plant destroy
    return $result
}

proc codes {result} {
    dict with result {}
    return [list $trim $stim]
}

# known answers, offset constant in stim
# With offset 2.53 mV the zero lies at code 102.7, so 103 (+30 uV) beats 102 (-70 uV).
test known-upper {nearer code is the upper one of the pair} -body {
    codes [trimmed [Linear new offset 2.53e-3]]
} -result {103 153}

# With offset -1.23 mV the zero lies at code 140.3, so 140 (-30 uV) beats 141 (+70 uV).
test known-lower {nearer code is the lower one of the pair} -body {
    codes [trimmed [Linear new offset -1.23e-3]]
} -result {140 153}

test known-readings {readings before and after trim} -body {
    set result [trimmed [Linear new offset 2.53e-3]]
    list [format %.3e [dict get $result before]] [format %.3e [dict get $result after]] \
        [format %.3e [dict get $result sensitivity]]
} -result {2.530e-03 3.000e-05 4.000e-04}

test known-low-end {a positive reading at every code gives code 0} -body {
    codes [trimmed [Linear new offset 20e-3]]
} -result {0 153}

test known-high-end {a negative reading at every code gives code 255} -body {
    codes [trimmed [Linear new offset -20e-3]]
} -result {255 153}

test known-zero-at-code {an exact zero keeps that code} -body {
    codes [trimmed [Linear new offset 1.0e-3]]
} -result {118 153}

# offset that scales with stim
# At STIM 255 the zero lies at 102.7 (code 103). At STIM 153 the offset is 1.518 mV,
# the zero lies at 112.82, and 113 (+18 uV) beats 112 (-82 uV).
test scaled-offset {final code follows the chosen stim} -body {
    codes [trimmed [Linear new mismatch 2.53e-3]]
} -result {113 153}

test scaled-offset-full {the same plant searched at full excitation gives another code} -body {
    set plant [Linear new mismatch 2.53e-3]
    set result [trim::search $plant 255]
    $plant destroy
    dict get $result code
} -result 103

test scaled-offset-after {final reading is the one at the chosen stim} -body {
    format %.3e [dict get [trimmed [Linear new mismatch 2.53e-3]] after]
} -result {1.800e-05}

# stim choice
test stim-exact {known sensitivity and target give a known code} -body {
    list [trim::stim_for 4e-4 2.4e-4] [trim::stim_for 3.2e-4 2e-4] [trim::stim_for 4e-4 4e-4]
} -result {153 159 255}

test stim-clamp-high {a target above full excitation clamps to 255} -body {
    trim::stim_for 4e-4 8e-4
} -result 255

test stim-clamp-low {a target that rounds to zero clamps to 1} -body {
    trim::stim_for 4e-4 4e-7
} -result 1

test stim-run-clamp-high {the procedure clamps to 255} -body {
    codes [trimmed [Linear new offset 2.53e-3 sensitivity 8e-5]]
} -result {103 255}

test stim-run-clamp-low {the procedure clamps to 1} -body {
    codes [trimmed [Linear new offset 2.53e-3] 2.5 4e-7]
} -result {103 1}

test stim-run-rounded {a sensitivity of 320 uV/K and a target of 200 uV/K give 159} -body {
    codes [trimmed [Linear new offset -1.23e-3 sensitivity 3.2e-4] 2.5 2e-4]
} -result {140 159}

test stim-zero-sensitivity {no response to the known step is an error} -body {
    trimmed [Linear new offset 2.53e-3 sensitivity 0]
} -returnCodes error -match glob -result {trim: sensitivity 0.0 V/K at STIM 255 is not positive*}

test stim-negative-sensitivity {a reversed bridge is an error} -body {
    trimmed [Linear new offset 2.53e-3 sensitivity -4e-4]
} -returnCodes error -match glob -result {trim: sensitivity -0.0004* V/K at STIM 255 is not positive*}

test stim-bad-target {a target that is not a number is an error} -body {
    trim::stim_for 4e-4 abc
} -returnCodes error -result {trim: target sensitivity abc V/K is not positive and finite}

test stim-bad-step {a zero known step is an error} -body {
    trimmed [Linear new offset 2.53e-3] 0
} -returnCodes error -result {trim: known step "0" K is not a nonzero number}

# settling
test settling {a plant that settles only on wake still trims right} -body {
    codes [trimmed [Settling new mismatch 2.53e-3]]
} -result {113 153}

# Without wake the plant shows its first output forever, so the sensitivity reads as zero.
test settling-without-wake {the same plant without wake does not trim} -body {
    set plant [Settling new mismatch 2.53e-3]
    set code [catch {trim::run [list skip_wake $plant] 2.5 2.4e-4} result]
    $plant destroy
    expr {$code != 0 || [codes $result] ne {113 153}}
} -result 1

test wake-before-read {every reading follows a wake that follows the last change} -body {
    set plant [Recording new mismatch 2.53e-3]
    trim::run $plant 2.5 2.4e-4
    set calls [$plant calls]
    $plant destroy
    set stale 0
    set awake 0
    set reads 0
    foreach call $calls {
        switch -- [lindex $call 0] {
            stim - trim - bridge { set awake 0 }
            wake { set awake 1 }
            read {
                incr reads
                if {!$awake} { incr stale }
            }
        }
    }
    list $reads $stale
} -result {10 0}

# missing and garbled readings
foreach {name garbage} {
    empty {}
    letters abc
    nan nan
    nan-upper NaN
    negative-nan -nan
    inf inf
    negative-inf -inf
    infinity Infinity
    overflow 1e999
    hex 0x10
    unit {1.5 V}
} {
    test garbled-$name "reading \"$garbage\" stops the procedure" -body {
        trimmed [Garbled new $garbage 1 offset 2.53e-3]
    } -returnCodes error \
        -result "trim: reading \"$garbage\" at TRIM 128, STIM 255, bridge balanced is not a finite number"
}

test garbled-known {a garbled reading of the known step names its codes} -body {
    trimmed [Garbled new abc 2 mismatch 2.53e-3]
} -returnCodes error \
    -result {trim: reading "abc" at TRIM 128, STIM 255, bridge known is not a finite number}

test garbled-search {a garbled reading in the search names its codes} -body {
    trimmed [Garbled new {} 3 mismatch 2.53e-3]
} -returnCodes error \
    -result {trim: reading "" at TRIM 128, STIM 153, bridge balanced is not a finite number}

# Code 0 is the one code that the search itself never reads.
test garbled-pair {a garbled reading of the lower code of the pair names its codes} -body {
    trimmed [Garbled new nan 11 offset 20e-3]
} -returnCodes error \
    -result {trim: reading "nan" at TRIM 0, STIM 153, bridge balanced is not a finite number}

set total $tcltest::numTests(Total)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
cleanupTests
if {$total == 0 || $failed > 0 || $skipped > 0} {
    exit 1
}
exit 0
