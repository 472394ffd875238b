package require json

namespace eval flow_report {}

# a slack this large means that the timer found no path
set flow_report::untimed_ns 1e6

# worst setup and hold slack in one corner's timing log: {setup hold} in ns
proc flow_report::corner_slacks {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set found [dict create]
    while {[gets $handle line] >= 0} {
        if {![regexp {^worst slack (max|min)\s+(.*?)\s*$} $line -> side value]} {
            continue
        }
        if {[dict exists $found $side]} {
            close $handle
            error "$path: two worst $side slacks"
        }
        if {![string is double -strict $value]} {
            close $handle
            error "$path: '$value' is not a number"
        }
        if {abs($value) >= $flow_report::untimed_ns} {
            close $handle
            error "$path: no path is timed for the $side slack"
        }
        dict set found $side $value
    }
    close $handle
    foreach side {max min} {
        if {![dict exists $found $side]} {
            error "$path has no worst $side slack"
        }
    }
    return [list [dict get $found max] [dict get $found min]]
}

# worst setup and worst hold over the corners' logs, each on its own
proc flow_report::worst_slacks {paths} {
    if {[llength $paths] == 0} {
        error "no timing log"
    }
    set setups {}
    set holds {}
    foreach path $paths {
        lassign [corner_slacks $path] setup hold
        lappend setups $setup
        lappend holds $hold
    }
    return [list [tcl::mathfunc::min {*}$setups] [tcl::mathfunc::min {*}$holds]]
}

# violations left by the detailed router: from its metrics where they were
# written, otherwise from the last count in its log
proc flow_report::route_violations {folder} {
    set metrics [file join $folder 5_2_route.json]
    set log [file join $folder 5_2_route.log]
    if {[file exists $metrics]} {
        set handle [open $metrics r]
        set text [read $handle]
        close $handle
        if {[catch {json::json2dict $text} values] || [string index [string trim $text] end] ne "\}"} {
            error "$metrics is not JSON"
        }
        if {![dict exists $values detailedroute__route__drc_errors]} {
            error "$metrics has no detailedroute__route__drc_errors"
        }
        set count [dict get $values detailedroute__route__drc_errors]
        set source $metrics
    } elseif {[file exists $log]} {
        set handle [open $log r]
        set count ""
        while {[gets $handle line] >= 0} {
            if {[regexp {Number of violations = (.*?)\.?\s*$} $line -> value]} {
                set count $value
            }
        }
        close $handle
        if {$count eq ""} {
            error "$log has no count of violations"
        }
        set source $log
    } else {
        error "no routing report in $folder"
    }
    if {![string is integer -strict $count] || $count < 0} {
        error "$source: '$count' is not a count of violations"
    }
    return $count
}
