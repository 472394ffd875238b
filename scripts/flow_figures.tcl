source [file join [file dirname [info script]] flow_report.tcl]

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: flow_figures.tcl ROUTE_LOG_FOLDER CORNER TIMING_LOG \[CORNER TIMING_LOG ...\]"
    exit 2
}
if {[catch {
    set lines {}
    set paths {}
    foreach {corner path} [lrange $argv 1 end] {
        lassign [flow_report::corner_slacks $path] setup hold
        lappend lines [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner $setup $hold]
        lappend paths $path
    }
    lassign [flow_report::worst_slacks $paths] setup hold
    set violations [flow_report::route_violations [lindex $argv 0]]
} message]} {
    puts stderr "flow_figures: $message"
    exit 1
}
puts [join $lines "\n"]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "route_violations = $violations"
