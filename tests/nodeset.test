package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

proc nodeset {case} {
    set status [catch {exec tclsh [file join $::here .. scripts nodeset.tcl] [file join $::cases $case] 2>@1} output]
    return [list $status $output]
}

test nodeset-known {ports and named block nets become nodesets; device and extracted nets do not} -body {
    lassign [nodeset operating_point_small.txt] status output
    list $status [lrange [split $output "\n"] 1 end]
} -result {0 {{.nodeset v(HOLD)=0.307} {.nodeset v(IN)=0.362} {.nodeset v(IREF)=0.748} {.nodeset v(OUT)=0.380} {.nodeset v(ib_fold)=0.508} {.nodeset v(xholder.stack1)=1.077}}}

test nodeset-garbled {a value that is not a number fails} -body {
    lindex [nodeset operating_point_garbled.txt] 0
} -result 1

test nodeset-missing {a missing listing fails} -body {
    lindex [nodeset no_such_listing.txt] 0
} -result 1

cleanupTests
