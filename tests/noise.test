package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts noise_estimate.tcl]

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

test opamp-known {a .noise log gives its integrated noise} -body {
    noise::opamp [file join $cases noise_known.log]
} -result 1.000000e-03

test opamp-missing {a log without the integrated noise fails} -body {
    noise::opamp [file join $cases noise_missing.log]
} -returnCodes error -match glob -result {*no onoise_total}

test opamp-error {a log with an error fails} -body {
    noise::opamp [file join $cases noise_error.log]
} -returnCodes error -match glob -result {*reports an error}

test opamp-no-log {a missing log fails} -body {
    noise::opamp [file join $cases noise_none.log]
} -returnCodes error -match glob -result {*no such file*}

test capacitors-known {kT over C of 51 units and the wire through one unit at 300 K} -body {
    set unit [expr {6.92 * 6.92 * 2e-15}]
    set expected [expr {sqrt(1.380649e-23 * 300 * (51 * $unit + 20e-15)) / $unit}]
    near [noise::capacitors 300] $expected 1e-9
} -result 1

test filter-one-period {an impulse that the feedback cancels at once has unit power} -body {
    noise::filter_power 1.0 1.0 1.0 0.0
} -result 1.0

test filter-biquad {the biquad passes its noise bandwidth over the Nyquist band} -body {
    near [noise::filter_power [expr {1.0 / 23}] [expr {1.0 / 23}] [expr {1.0 / 12}] [expr {11.0 / 12}]] 0.0218 0.0005
} -result 1

test estimate-known {the estimate adds the two in quadrature and weighs them by the filter} -body {
    set figures [noise::estimate [file join $cases noise_known.log] 300 20.0]
    set amp [expr {hypot(1000.0, [noise::capacitors 300] * 1e6)}]
    list [near [dict get $figures amp_uv] $amp 1e-6] \
        [near [dict get $figures bridge_uv] [expr {[dict get $figures out_uv] / 20}] 1e-9]
} -result {1 1}

cleanupTests
