package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_report.tcl]
set cases [file join $here cases]

proc case {name} {
    file join $::cases $name
}

proc case_folder {args} {
    set folder [makeDirectory flow_case[incr ::case_count]]
    foreach {name source} $args {
        file copy -force [file join $::cases $source] [file join $folder $name]
    }
    return $folder
}
set case_count 0

proc run_figures {args} {
    set status [catch {exec tclsh [file join $::here .. scripts flow_figures.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

test corner-known {one corner gives its setup slack first and its hold slack second} -body {
    flow_report::corner_slacks [case flow_timing_slow.txt]
} -result {4.4779 0.2858}

test corner-garbled {a slack that is not a number fails} -body {
    flow_report::corner_slacks [case flow_timing_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test corner-no-hold {a log without the hold slack fails} -body {
    flow_report::corner_slacks [case flow_timing_no_hold.txt]
} -returnCodes error -match glob -result {*no worst min slack*}

test corner-untimed {an infinite slack from an untimed design fails} -body {
    flow_report::corner_slacks [case flow_timing_untimed.txt]
} -returnCodes error -match glob -result {*no path is timed*}

test corner-missing {no log fails} -body {
    flow_report::corner_slacks [case flow_timing_none.txt]
} -returnCodes error -match glob -result {cannot read*}

test worst-slow-first {setup is worst at slow and hold at fast} -body {
    flow_report::worst_slacks [list [case flow_timing_slow.txt] [case flow_timing_fast.txt]]
} -result {4.4779 0.1147}

test worst-fast-first {the corners in the other order give the same worst} -body {
    flow_report::worst_slacks [list [case flow_timing_fast.txt] [case flow_timing_slow.txt]]
} -result {4.4779 0.1147}

test worst-one-bad {a garbled second corner fails the pair} -body {
    flow_report::worst_slacks [list [case flow_timing_slow.txt] [case flow_timing_garbled.txt]]
} -returnCodes error -match glob -result {*not a number*}

test route-metrics {the final count is read, not an iteration's} -body {
    flow_report::route_violations [case_folder 5_2_route.json flow_route_metrics.json]
} -result 3

test route-metrics-first {the metrics win over the log} -body {
    flow_report::route_violations [case_folder 5_2_route.json flow_route_metrics.json 5_2_route.log flow_route.log]
} -result 3

test route-log {without metrics the last count in the log is read} -body {
    flow_report::route_violations [case_folder 5_2_route.log flow_route.log]
} -result 2

test route-metrics-garbled {cut metrics fail} -body {
    flow_report::route_violations [case_folder 5_2_route.json flow_route_metrics_garbled.json 5_2_route.log flow_route.log]
} -returnCodes error -match glob -result {*not JSON*}

test route-metrics-no-count {metrics without the final count fail} -body {
    flow_report::route_violations [case_folder 5_2_route.json flow_route_metrics_no_count.json]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors*}

test route-log-garbled {a last count that is not a number fails} -body {
    flow_report::route_violations [case_folder 5_2_route.log flow_route_garbled.log]
} -returnCodes error -match glob -result {*not a count*}

test route-log-no-count {a log without a count fails} -body {
    flow_report::route_violations [case_folder 5_2_route.log flow_timing_slow.txt]
} -returnCodes error -match glob -result {*no count of violations*}

test route-missing {a folder without either report fails} -body {
    flow_report::route_violations [case_folder]
} -returnCodes error -match glob -result {no routing report*}

test figures-known {the script prints each corner and then exactly three figures} -body {
    run_figures [case_folder 5_2_route.json flow_route_metrics.json] \
        slow [case flow_timing_slow.txt] fast [case flow_timing_fast.txt]
} -result {0 {slow corner: setup slack 4.4779 ns, hold slack 0.2858 ns
fast corner: setup slack 4.7877 ns, hold slack 0.1147 ns
setup_slack_ns = 4.4779
hold_slack_ns = 0.1147
route_violations = 3}}

test figures-garbled {a garbled corner fails the script and prints no figure} -body {
    lassign [run_figures [case_folder 5_2_route.json flow_route_metrics.json] \
        slow [case flow_timing_slow.txt] fast [case flow_timing_garbled.txt]] status output
    list $status [regexp -line {^\S+ = \S+$} $output]
} -result {1 0}

test figures-no-route {a missing routing report fails the script} -body {
    lindex [run_figures [case_folder] slow [case flow_timing_slow.txt] fast [case flow_timing_fast.txt]] 0
} -result 1

cleanupTests
