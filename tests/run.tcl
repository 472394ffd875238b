# runs every *.test file here; a failure fails the run unless tests/misses lists it
package require tcltest

set here [file dirname [file normalize [info script]]]
set listed {}
if {[file exists [file join $here misses]]} {
    set handle [open [file join $here misses] r]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend listed [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed {}
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    foreach line [split $output "\n"] {
        if {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend failed $name
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)} $line -> total count]} {
            incr passed $count
        }
    }
}

set unexpected {}
foreach name [lsort -unique $failed] {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        lappend unexpected $name
    }
}
foreach name $listed {
    if {$name ni $failed} {
        puts "listed miss now passes: $name"
    }
}
puts "tests: $passed passed, [llength [lsort -unique $failed]] failed, [llength $unexpected] not listed"
exit [expr {[llength $unexpected] > 0}]
