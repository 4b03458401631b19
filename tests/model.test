package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root model bench.tcl]

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

set names {stim_fullscale stim_zero bridge_top}

# log figures
test figures-known {a log gives its figures and skips others} -body {
    model::figures [file join $cases model_known.log] $names
} -result {stim_fullscale 5.000000e-04 stim_zero 1.000000e-08 bridge_top 1.750000e-01}

foreach {name message} {
    nan {reads "nan"}
    garbled {reads "5.0e-04x"}
    twice {printed twice}
    error {out of interval}
    transient_op {Transient op started}
} {
    test figures-$name "a log with a $name figure fails" -body {
        model::figures [file join $cases model_$name.log] $names
    } -returnCodes error -match glob -result "*$message*"
}

test figures-missing-name {a figure that the log lacks fails} -body {
    model::figures [file join $cases model_known.log] [list {*}$names trim_high]
} -returnCodes error -match glob -result {*no trim_high}

test figures-missing-log {a missing log fails} -body {
    model::figures [file join $cases model_none.log] $names
} -returnCodes error -match glob -result {*no such file*}

# filter coefficients
test filter-known {capacitor areas give the coefficients} -body {
    set coefficients [model::filter_coefficients [file join $cases model_biquad_known.spice]]
    list [near [dict get $coefficients FILTER_INPUT] 0.1 1e-12] \
        [near [dict get $coefficients FILTER_FEEDBACK] 0.2 1e-12] \
        [near [dict get $coefficients FILTER_COUPLING] 0.25 1e-12] \
        [near [dict get $coefficients FILTER_HOLD] 0.75 1e-12]
} -result {1 1 1 1}

test filter-project {the biquad's own ratios are 1 : 23 and 1 : 11 : 1} -body {
    set coefficients [model::filter_coefficients [file join $root spice biquad.spice]]
    list [near [dict get $coefficients FILTER_INPUT] [expr {1.0 / 23}] 1e-12] \
        [near [dict get $coefficients FILTER_FEEDBACK] [expr {1.0 / 23}] 1e-12] \
        [near [dict get $coefficients FILTER_COUPLING] [expr {1.0 / 12}] 1e-12] \
        [near [dict get $coefficients FILTER_HOLD] [expr {11.0 / 12}] 1e-12]
} -result {1 1 1 1}

test filter-no-feedback {a missing capacitor fails} -body {
    model::filter_coefficients [file join $cases model_biquad_no_feedback.spice]
} -returnCodes error -match glob -result {*no capacitor between sum1_fb fb_left}

test filter-unread {a capacitor line that is not read fails} -body {
    model::filter_coefficients [file join $cases model_biquad_unread.spice]
} -returnCodes error -match glob -result {*capacitor line not read*}

test filter-no-subcircuit {a netlist without the biquad fails} -body {
    model::filter_coefficients [file join $cases model_known.log]
} -returnCodes error -match glob -result {*no subcircuit biquad}

# parameters
set block_figures [dict create stim_fullscale 5e-4 stim_zero 1e-8 stim_supply_fullscale 6e-4 \
    trim_supply 3e-5 reference_current 2e-6 trim_centre 1e-4 trim_low -0.05 trim_high 0.052 \
    bridge_top 0.175 bridge_mid 0.0875 stim_settle_ns 1500 cds_gain 19.9 cds_offset 1e-3 \
    cds_trim_gain 4.9 cds_drift 0 channel_gain 19.8 chain_current 2e-4 powerdown_current 5e-8]

test parameters-known {block figures give the parameters} -body {
    set parameters [model::parameters $block_figures {FILTER_INPUT 0.1}]
    list [near [dict get $parameters BRIDGE_OHM] 350 1e-9] \
        [near [dict get $parameters TRIM_STEP] 4e-4 1e-15] \
        [near [dict get $parameters ACTIVE_CURRENT] 3.32e-4 1e-15] \
        [dict get $parameters CDS_GAIN] [dict get $parameters FILTER_INPUT] \
        [dict get $parameters POWERDOWN_CURRENT]
} -result {1 1 1 19.9 0.1 5e-8}

# gain error, either way round
test error-above {a model gain above the transistors'} -body {
    model::error_pct 21.0 20.0
} -result 5.0

test error-below {a model gain below the transistors'} -body {
    model::error_pct 19.0 20.0
} -result 5.0

test error-zero {a zero transistor gain fails} -body {
    model::error_pct 19.0 0
} -returnCodes error -result {the transistors' gain is zero}

# the model on the top bench's stimulus
proc model_gain {name overrides} {
    global scratch
    set directory [file join $scratch $name]
    file mkdir $directory
    set parameters [dict create STIM_ZERO 0 STIM_FULLSCALE 5e-4 STIM_SETTLE_NS 2000 BRIDGE_OHM 350 \
        TRIM_STEP 4e-4 TRIM_CENTRE 0 CDS_GAIN 20 CDS_TRIM_GAIN 5 CDS_OFFSET 0 \
        FILTER_INPUT [expr {1.0 / 23}] FILTER_FEEDBACK [expr {1.0 / 23}] \
        FILTER_COUPLING [expr {1.0 / 12}] FILTER_HOLD [expr {11.0 / 12}] \
        ACTIVE_CURRENT 3e-4 POWERDOWN_CURRENT 5e-8]
    model::parameter_file [file join $directory durtrim_parameters.svh] [dict merge $parameters $overrides]
    model::run_model $directory
}

test model-gain {the model's gain is the amplifier's times the filter's DC gain} -body {
    set figures [model_gain nominal {CDS_GAIN 10}]
    list [near [dict get $figures gain] 10 0.01] [dict get $figures ready_us]
} -result {1 960}

test model-filter-gain {the filter's DC gain is its input over its feedback} -body {
    set figures [model_gain filter [list FILTER_INPUT [expr {2.0 / 23}]]]
    near [dict get $figures gain] 40 0.04
} -result 1

test model-inverted {an inverting amplifier gives a negative gain} -body {
    set figures [model_gain inverted {CDS_GAIN -20}]
    near [dict get $figures gain] -20 0.02
} -result 1

test model-active {the active current leaves the excitation out} -body {
    set figures [model_gain current {}]
    near [dict get $figures active_ua] 300 1e-6
} -result 1

test model-no-parameters {a missing parameter file fails} -body {
    set directory [file join $scratch empty]
    file mkdir $directory
    model::run_model $directory
} -returnCodes error -match glob -result {*durtrim_parameters.svh*}

test model-nan {a parameter that makes the gain NaN fails} -body {
    model_gain zero_bridge {STIM_FULLSCALE 0 STIM_ZERO 0}
} -returnCodes error -match glob -result {*gives gain*}

cleanupTests
file delete -force $scratch
