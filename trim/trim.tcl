package require Tcl 8.6
package provide trim 1.0

namespace eval trim {
    variable gain 20.0
    variable midscale 128
    variable full_scale 255
}

proc trim::finite {text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern [string trim $text]]} {
        return 0
    }
    return [expr {abs(double([string trim $text])) < Inf}]
}

proc trim::number {text where} {
    if {![finite $text]} {
        error "trim: reading \"$text\" at $where is not a finite number"
    }
    return [expr {double([string trim $text])}]
}

# Return the bridge-referred reading in volts.
proc trim::reading {tester trim stim bridge} {
    variable gain
    {*}$tester stim $stim
    {*}$tester trim $trim
    {*}$tester bridge $bridge
    {*}$tester wake
    set value [{*}$tester read]
    set where "TRIM $trim, STIM $stim, bridge $bridge"
    return [expr {[number $value $where] / $gain}]
}

# Return a dict of the code nearer to zero, its reading, and every reading taken.
proc trim::search {tester stim} {
    variable full_scale
    set readings [dict create]
    set code 0

    # successive approximation
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set value [reading $tester $trial $stim balanced]
        dict set readings $trial $value
        if {$value < 0} {
            set code $trial
        }
    }

    # nearer of the pair
    set pair [list $code]
    if {$code < $full_scale} {
        lappend pair [expr {$code + 1}]
    }
    foreach candidate $pair {
        if {![dict exists $readings $candidate]} {
            dict set readings $candidate [reading $tester $candidate $stim balanced]
        }
    }
    foreach candidate $pair {
        if {abs([dict get $readings $candidate]) < abs([dict get $readings $code])} {
            set code $candidate
        }
    }

    return [dict create code $code reading [dict get $readings $code] readings $readings]
}

# Sensitivity and target are bridge-referred volts per kelvin of the sensor.
proc trim::stim_for {sensitivity target} {
    variable full_scale
    if {![finite $sensitivity] || $sensitivity <= 0} {
        error "trim: sensitivity $sensitivity V/K at STIM $full_scale is not positive and finite"
    }
    if {![finite $target] || $target <= 0} {
        error "trim: target sensitivity $target V/K is not positive and finite"
    }
    set code [expr {round($full_scale * double($target) / $sensitivity)}]
    return [expr {min($full_scale, max(1, $code))}]
}

# The tester is a command prefix, called as
#   {*}$tester stim CODE              set the stimulus DAC, CODE 0..255
#   {*}$tester trim CODE              set the trim DAC, CODE 0..255
#   {*}$tester bridge balanced|known  balance the bridge or step the sensor by the known step
#   {*}$tester wake                   cycle EN and return once READY is high
#   {*}$tester read                   return AMP - VREFD in volts
# READY stays high when a code or the bridge changes, so every reading here
# sets the codes and the bridge, wakes the channel and only then reads.
proc trim::run {tester known_step target} {
    variable midscale
    variable full_scale
    if {![finite $known_step] || $known_step == 0} {
        error "trim: known step \"$known_step\" K is not a nonzero number"
    }

    # sensitivity and stimulus
    # The offset cancels in the difference of the two readings, so they are taken
    # untrimmed at midscale, and the one search below follows the chosen STIM.
    set before [reading $tester $midscale $full_scale balanced]
    set known [reading $tester $midscale $full_scale known]
    set sensitivity [expr {($known - $before) / $known_step}]
    set stim [stim_for $sensitivity $target]

    # offset at the chosen excitation
    set final [search $tester $stim]

    return [dict create \
        trim [dict get $final code] \
        stim $stim \
        before $before \
        after [dict get $final reading] \
        sensitivity $sensitivity]
}
