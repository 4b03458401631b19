package require Tcl 8.6

namespace eval logic_to_spice {
    variable usage "usage: tclsh scripts/logic_to_spice.tcl ?-cells SPICE? ?-source RTL? ?-top MODULE? ?-cone NAME PORTS? NETLIST OUTPUT"
    variable supplies {VPWR vdd VPB vdd VGND vss VNB vss}
    variable output_pins {X Y Q Q_N HI LO COUT SUM GCLK}
}

proc logic_to_spice::fail {message} {
    return -code error -errorcode {LOGIC_TO_SPICE} $message
}

proc logic_to_spice::read_text {path what} {
    if {![file isfile $path]} {
        fail "$what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# kit cell library

proc logic_to_spice::read_cells {path} {
    set text [read_text $path "cell library"]

    # join continuation lines
    set lines {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    foreach line $lines {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            continue
        }
        set pins {}
        foreach word [regexp -all -inline {\S+} $rest] {
            # parameters follow the pins
            if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                break
            }
            lappend pins $word
        }
        dict set cells $name $pins
    }
    if {[dict size $cells] == 0} {
        fail "cell library $path has no .subckt"
    }
    return $cells
}

# netlist tokens

proc logic_to_spice::tokenize {text path} {
    # strip comments, keeping line breaks for the messages
    while {[regexp -indices {/\*.*?\*/} $text span]} {
        lassign $span first last
        set breaks [regexp -all \n [string range $text $first $last]]
        set text [string replace $text $first $last " [string repeat \n $breaks]"]
    }
    regsub -all {//[^\n]*} $text {} text

    set pattern {\\\S+|\d+'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|[A-Za-z_][A-Za-z0-9_$]*|[()\[\]{}:;,.=]}
    set tokens {}
    set position 0
    set line 1
    foreach match [regexp -all -indices -inline $pattern $text] {
        lassign $match first last
        set gap [string range $text $position [expr {$first - 1}]]
        if {[string trim $gap] ne ""} {
            regexp {^\s*} $gap space
            fail "$path:[expr {$line + [regexp -all \n $space]}]: cannot parse \"[string trim $gap]\""
        }
        incr line [regexp -all \n $gap]
        set token [string range $text $first $last]
        lappend tokens [list $token $line]
        incr line [regexp -all \n $token]
        set position [expr {$last + 1}]
    }
    if {[string trim [string range $text $position end]] ne ""} {
        fail "$path: cannot parse the text after the last token"
    }
    return $tokens
}

# netlist parser

oo::class create logic_to_spice::Parser {
    variable tokens index path

    constructor {token_list file} {
        set tokens $token_list
        set index 0
        set path $file
    }

    method peek {} {
        if {[my at_end]} {
            ::logic_to_spice::fail "$path: the file ends early"
        }
        lindex $tokens $index 0
    }

    method at_end {} {
        expr {$index >= [llength $tokens]}
    }

    method where {} {
        if {[my at_end]} {
            return "$path: at the end of the file"
        }
        return "$path:[lindex $tokens $index 1]"
    }

    method next {} {
        if {[my at_end]} {
            ::logic_to_spice::fail "$path: the file ends early"
        }
        set token [lindex $tokens $index 0]
        incr index
        return $token
    }

    method expect {token} {
        set place [my where]
        set found [my next]
        if {$found ne $token} {
            ::logic_to_spice::fail "$place: expected \"$token\" but found \"$found\""
        }
    }

    method identifier {} {
        set place [my where]
        set token [my next]
        if {[string index $token 0] eq "\\"} {
            return [string range $token 1 end]
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
            ::logic_to_spice::fail "$place: expected a name but found \"$token\""
        }
        return $token
    }

    method number {} {
        set place [my where]
        set token [my next]
        if {![string is digit -strict $token]} {
            ::logic_to_spice::fail "$place: expected a number but found \"$token\""
        }
        return [scan $token %d]
    }

    # a range [msb:lsb], or an empty list when there is none
    method range {} {
        if {[my peek] ne "\["} {
            return {}
        }
        my expect "\["
        set msb [my number]
        my expect :
        set lsb [my number]
        my expect "\]"
        return [list $msb $lsb]
    }

    # one bit or a whole net: {net NAME BIT}, {net NAME {}}, {const 0|1}, {open}
    method expression {} {
        set place [my where]
        set token [my peek]
        if {$token eq "\{"} {
            ::logic_to_spice::fail "$place: concatenations are not supported"
        }
        if {[regexp {^(\d+)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_]+)$} $token -> width base digits]} {
            my next
            set digits [string map {_ ""} $digits]
            if {$width != 1 || [regexp {[xXzZ]} $digits]} {
                ::logic_to_spice::fail "$place: constant $token is not a single 0 or 1"
            }
            scan $digits [dict get {b %b B %b h %x H %x d %d D %d o %o O %o} $base] value
            return [list const [expr {$value != 0}]]
        }
        if {$token eq ")"} {
            return [list open]
        }
        set name [my identifier]
        if {[my peek] eq "\["} {
            my expect "\["
            set bit [my number]
            if {[my peek] eq ":"} {
                ::logic_to_spice::fail "$place: part selects are not supported"
            }
            my expect "\]"
            return [list net $name $bit]
        }
        return [list net $name {}]
    }

    method module {} {
        my expect module
        set module [dict create name [my identifier] ports {} nets {} directions {} instances {} assigns {}]
        my expect (
        if {[my peek] ne ")"} {
            while 1 {
                dict lappend module ports [my identifier]
                if {[my peek] ne ","} {
                    break
                }
                my expect ,
            }
        }
        my expect )
        my expect \;

        while {[my peek] ne "endmodule"} {
            set place [my where]
            set keyword [my peek]
            switch -- $keyword {
                input - output - inout - wire {
                    my next
                    set range [my range]
                    while 1 {
                        set name [my identifier]
                        if {[dict exists $module nets $name] && [dict get $module nets $name] ne $range} {
                            ::logic_to_spice::fail "$place: $name is declared with two ranges"
                        }
                        dict set module nets $name $range
                        if {$keyword ne "wire"} {
                            dict set module directions $name $keyword
                        }
                        if {[my peek] ne ","} {
                            break
                        }
                        my expect ,
                    }
                    my expect \;
                }
                assign {
                    my next
                    set left [my expression]
                    my expect =
                    set right [my expression]
                    my expect \;
                    dict lappend module assigns [list $place $left $right]
                }
                default {
                    set cell [my identifier]
                    set instance [my identifier]
                    my expect (
                    set pins {}
                    if {[my peek] ne ")"} {
                        while 1 {
                            set pin_place [my where]
                            if {[my peek] ne "."} {
                                ::logic_to_spice::fail "$pin_place: instance $instance connects pins by position, not by name"
                            }
                            my expect .
                            set pin [my identifier]
                            my expect (
                            set value [my expression]
                            my expect )
                            if {[dict exists $pins $pin]} {
                                ::logic_to_spice::fail "$pin_place: pin $pin of $instance is connected twice"
                            }
                            dict set pins $pin [list $pin_place $value]
                            if {[my peek] ne ","} {
                                break
                            }
                            my expect ,
                        }
                    }
                    my expect )
                    my expect \;
                    dict lappend module instances [list $place $cell $instance $pins]
                }
            }
        }
        my expect endmodule
        return $module
    }

    method modules {} {
        set modules {}
        while {![my at_end]} {
            lappend modules [my module]
        }
        return $modules
    }
}

proc logic_to_spice::read_netlist {path top} {
    set text [read_text $path netlist]
    set parser [Parser new [tokenize $text $path] $path]
    try {
        set modules [$parser modules]
    } finally {
        $parser destroy
    }
    if {[llength $modules] == 0} {
        fail "netlist $path has no module"
    }
    set names [lmap module $modules {dict get $module name}]
    if {$top eq ""} {
        if {[llength $modules] > 1} {
            fail "netlist $path has modules [join $names {, }], so give -top"
        }
        return [lindex $modules 0]
    }
    set found [lsearch -exact $names $top]
    if {$found < 0} {
        fail "netlist $path has no module $top"
    }
    return [lindex $modules $found]
}

# bits and nodes

proc logic_to_spice::bits {range} {
    if {$range eq {}} {
        return {{}}
    }
    lassign $range msb lsb
    set low [expr {min($msb, $lsb)}]
    set high [expr {max($msb, $lsb)}]
    set bits {}
    for {set bit $low} {$bit <= $high} {incr bit} {
        lappend bits $bit
    }
    return $bits
}

proc logic_to_spice::node_name {name bit} {
    regsub -all {[^A-Za-z0-9_]} $name$bit _ node
    return $node
}

# A bit is the key {NAME BIT}, with an empty BIT for a scalar. A constant has an
# empty NAME, which no net can have.
proc logic_to_spice::is_constant {key} {
    expr {[lindex $key 0] eq ""}
}

proc logic_to_spice::bit_label {key} {
    lassign $key name bit
    if {$name eq ""} {
        return "constant $bit"
    }
    if {$bit eq ""} {
        return $name
    }
    return "$name\[$bit\]"
}

proc logic_to_spice::resolve {module expression place} {
    switch -- [lindex $expression 0] {
        const {
            return [list [list "" [lindex $expression 1]]]
        }
        open {
            fail "$place: an open connection is not supported"
        }
    }
    lassign $expression - name bit
    if {![dict exists $module nets $name]} {
        fail "$place: net $name is not declared"
    }
    set range [dict get $module nets $name]
    if {$bit eq {}} {
        return [lmap each [bits $range] {list $name $each}]
    }
    if {$range eq {}} {
        fail "$place: net $name has no bits to select"
    }
    if {$bit ni [bits $range]} {
        fail "$place: bit $bit is outside the range of $name"
    }
    return [list [list $name $bit]]
}

proc logic_to_spice::node_of {nodes key} {
    if {[is_constant $key]} {
        return [expr {[lindex $key 1] ? "vdd" : "vss"}]
    }
    return [dict get $nodes $key]
}

proc logic_to_spice::find {parents key} {
    upvar $parents parent
    while {[dict exists $parent $key]} {
        set key [dict get $parent $key]
    }
    return $key
}

proc logic_to_spice::convert {module cells source} {
    variable supplies
    set top [dict get $module name]

    # subcircuit ports in header order, bits from the lowest index
    set ports {}
    set port_bits [dict create]
    foreach port [dict get $module ports] {
        if {![dict exists $module directions $port]} {
            fail "port $port of $top has no direction"
        }
        set direction [dict get $module directions $port]
        if {$direction eq "inout"} {
            fail "port $port of $top is inout, which is not supported"
        }
        foreach bit [bits [dict get $module nets $port]] {
            lappend ports [list $port $bit]
            dict set port_bits [list $port $bit] $direction
        }
    }

    # merge assigned nets
    set parent [dict create]
    foreach assign [dict get $module assigns] {
        lassign $assign place left right
        set left_bits [resolve $module $left $place]
        set right_bits [resolve $module $right $place]
        if {[llength $left_bits] != [llength $right_bits]} {
            fail "$place: the two sides of the assign differ in width"
        }
        foreach a $left_bits b $right_bits {
            set a [find parent $a]
            set b [find parent $b]
            if {$a eq $b} {
                continue
            }
            # an internal net gives way to a port or a constant
            if {![is_constant $b] && ![dict exists $port_bits $b]} {
                dict set parent $b $a
            } elseif {![is_constant $a] && ![dict exists $port_bits $a]} {
                dict set parent $a $b
            } else {
                fail "$place: [bit_label $a] and [bit_label $b] would be one node, so buffer one of them in synthesis"
            }
        }
    }

    # node names, unique in lower case because SPICE ignores case
    set nodes [dict create]
    set owners [dict create vdd "the supply vdd" vss "the supply vss"]
    foreach name [dict keys [dict get $module nets]] {
        foreach bit [bits [dict get $module nets $name]] {
            set key [list $name $bit]
            if {[find parent $key] ne $key} {
                continue
            }
            set node [node_name $name $bit]
            set folded [string tolower $node]
            if {[dict exists $owners $folded]} {
                fail "[bit_label $key] and [dict get $owners $folded] both become node $node"
            }
            dict set owners $folded [bit_label $key]
            dict set nodes $key $node
        }
    }
    foreach key [dict keys $parent] {
        dict set nodes $key [node_of $nodes [find parent $key]]
    }

    # instances
    set lines {}
    set placed {}
    set used [dict create]
    set instance_names [dict create]
    foreach entry [dict get $module instances] {
        lassign $entry place cell instance pins
        if {![dict exists $cells $cell]} {
            fail "$place: cell $cell of $instance is not in the cell library"
        }
        set name X[node_name $instance {}]
        set folded [string tolower $name]
        if {[dict exists $instance_names $folded]} {
            fail "$place: instances $instance and [dict get $instance_names $folded] both become $name"
        }
        dict set instance_names $folded $instance

        set cell_pins [dict get $cells $cell]
        set folded_pins [lmap pin $cell_pins {string toupper $pin}]
        dict for {pin connection} $pins {
            if {[string toupper $pin] ni $folded_pins} {
                fail "[lindex $connection 0]: cell $cell has no pin $pin"
            }
        }

        set connections {}
        foreach cell_pin $cell_pins {
            set match {}
            dict for {pin connection} $pins {
                if {[string equal -nocase $pin $cell_pin]} {
                    set match $connection
                }
            }
            set supply [lsearch -inline -exact -nocase [dict keys $supplies] $cell_pin]
            if {$supply ne ""} {
                if {$match ne {}} {
                    fail "[lindex $match 0]: supply pin $cell_pin of $instance is connected in the netlist, but supplies come from the subcircuit"
                }
                lappend connections [dict get $supplies $supply]
                continue
            }
            if {$match eq {}} {
                fail "$place: pin $cell_pin of $instance ($cell) is not connected"
            }
            lassign $match pin_place expression
            set keys [resolve $module $expression $pin_place]
            if {[llength $keys] != 1} {
                fail "$pin_place: pin $cell_pin of $instance is one bit, but its net has [llength $keys]"
            }
            set key [lindex $keys 0]
            set node [node_of $nodes $key]
            dict set used [find parent $key] 1
            lappend connections $node
        }
        lappend lines "$name [join $connections] $cell"
        lappend placed [list $name $cell $cell_pins $connections]
    }

    # every port must reach a cell
    foreach key $ports {
        if {![dict exists $used [find parent $key]]} {
            fail "port [bit_label $key] of $top is connected to no cell"
        }
    }

    # write
    set port_nodes [lmap key $ports {dict get $nodes $key}]
    lappend port_nodes vdd vss
    set text "* Generated by scripts/logic_to_spice.tcl from $source. Do not edit.\n"
    append text "[header $top $port_nodes]\n[join $lines \n]\n.ends $top\n"
    return [list $text $ports $nodes $placed]
}

proc logic_to_spice::header {name nodes} {
    set text ".subckt $name"
    set count 0
    foreach node $nodes {
        if {$count == 8} {
            append text "\n+"
            set count 0
        }
        append text " $node"
        incr count
    }
    return $text
}

# The combinational cone that drives some output ports, as a subcircuit of its own,
# so that a bench can hold those cells alone.
proc logic_to_spice::cone {name outputs converted} {
    variable output_pins
    lassign $converted - ports nodes placed

    # drivers of each node
    set driver [dict create]
    foreach entry $placed {
        lassign $entry instance cell pins connections
        foreach pin $pins node $connections {
            if {[string toupper $pin] in $output_pins} {
                dict set driver $node $entry
            }
        }
    }

    # port nodes by direction
    set inputs {}
    set targets {}
    foreach key $ports {
        set node [dict get $nodes $key]
        if {[lindex $key 0] in $outputs} {
            lappend targets $node
        } elseif {[string match input* [dict get $::logic_to_spice::directions [lindex $key 0]]]} {
            lappend inputs $node
        }
    }
    foreach wanted $outputs {
        if {$wanted ni [lmap key $ports {lindex $key 0}]} {
            fail "the cone $name names port $wanted, which the module does not have"
        }
    }
    if {[llength $targets] == 0} {
        fail "the cone $name reaches no output port"
    }

    # walk back from the outputs to the inputs
    set taken [dict create]
    set reached [dict create]
    set queue $targets
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        if {$node in {vdd vss} || $node in $inputs} {
            dict set reached $node 1
            continue
        }
        if {![dict exists $driver $node]} {
            fail "node $node in the cone $name has no driving cell"
        }
        set entry [dict get $driver $node]
        lassign $entry instance cell pins connections
        if {[dict exists $taken $instance]} {
            continue
        }
        if {"CLK" in [lmap pin $pins {string toupper $pin}]} {
            fail "the cone $name reaches $instance ($cell), which holds state"
        }
        dict set taken $instance $entry
        foreach pin $pins node $connections {
            if {[string toupper $pin] ni $output_pins && $node ni {vdd vss}} {
                lappend queue $node
            }
        }
    }

    # write, in the module's order
    set port_nodes {}
    foreach node $inputs {
        if {[dict exists $reached $node]} {
            lappend port_nodes $node
        }
    }
    lappend port_nodes {*}$targets vdd vss
    set lines {}
    foreach entry $placed {
        lassign $entry instance cell pins connections
        if {[dict exists $taken $instance]} {
            lappend lines "$instance [join $connections] $cell"
        }
    }
    return "[header $name $port_nodes]\n[join $lines \n]\n.ends $name\n"
}

proc logic_to_spice::main {arguments} {
    variable usage
    set cells_path ""
    if {[info exists ::env(PDK_ROOT)]} {
        set cells_path $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    }
    set source ""
    set top ""
    set cones {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {$value eq ""} {
            fail "$option needs a value\n$usage"
        }
        switch -- $option {
            -cells {set cells_path $value}
            -source {set source $value}
            -top {set top $value}
            -cone {
                set arguments [lassign $arguments ports]
                if {$ports eq ""} {
                    fail "-cone needs a name and a list of ports\n$usage"
                }
                lappend cones $value [split $ports ,]
            }
            default {fail "unknown option $option\n$usage"}
        }
    }
    if {[llength $arguments] != 2} {
        fail $usage
    }
    lassign $arguments netlist output
    if {$cells_path eq ""} {
        fail "PDK_ROOT is not set and no -cells was given"
    }
    if {$source eq ""} {
        set source $netlist
    }

    set cells [read_cells $cells_path]
    set module [read_netlist $netlist $top]
    variable directions [dict get $module directions]
    set converted [convert $module $cells $source]
    set text [lindex $converted 0]
    foreach {name ports} $cones {
        append text [cone $name $ports $converted]
    }

    # write through a temporary file so that a failure leaves no partial output
    set temporary $output.tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $output
}

try {
    logic_to_spice::main $argv
} trap {LOGIC_TO_SPICE} {message} {
    puts stderr "logic_to_spice: error: $message"
    exit 1
} on error {message options} {
    puts stderr "logic_to_spice: internal error: [dict get $options -errorinfo]"
    exit 2
}
