proc fail {message} {
    puts stderr "crossings_table: $message"
    exit 1
}

proc read_log {path} {
    if {![file readable $path]} {
        return {}
    }
    set file [open $path]
    set text [read $file]
    close $file
    return [split $text \n]
}

set split [lsearch -exact $argv --]
if {[llength $argv] < 4 || $split < 2 || $split == [llength $argv] - 1} {
    fail "usage: tclsh scripts/crossings_table.tcl FOLDER BENCH ... -- CORNER ..."
}
set folder [lindex $argv 0]
set benches [lrange $argv 1 [expr {$split - 1}]]
set corners [lrange $argv [expr {$split + 1}] end]

puts "| Bench | Corner | Figures | Rows judged |"
puts "|---|---|---|---|"
set missing 0
foreach corner $corners {
    foreach bench $benches {
        set lines [read_log [file join $folder $bench-$corner.log]]
        set figures {}
        set rows {}
        foreach line $lines {
            if {[regexp "^$bench $corner: (.*)\$" $line -> text]} {
                set figures [string map {", " " "} $text]
            } elseif {[regexp {^row (\S+), ([^:]+): (.*) at \S+$} $line -> row status value]} {
                lappend rows "$row $status, $value"
            }
        }
        if {$figures eq {}} {
            incr missing
            set figures "no figures, see $bench-$corner.log"
        }
        puts "| $bench | $corner | $figures | [join $rows {; }] |"
    }
}
if {$missing > 0} {
    fail "$missing runs printed no figures"
}
