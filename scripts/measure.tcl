namespace eval measure {}

# a finite number; Tcl reads nan and inf as doubles too
proc measure::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# numbers from a whitespace table; anything else is an error
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $handle
            error "$path line $number: expected $columns numbers, got '$line'"
        }
        foreach field $fields {
            if {![measure::number $field]} {
                close $handle
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# least-squares line with intercept: returns {intercept slope}
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        error "a line fit needs two or more points of equal count"
    }
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set denominator [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$denominator == 0} {
        error "a line fit needs two distinct abscissae"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $denominator}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $count}]
    return [list $intercept $slope]
}

# worst deviation from the fitted line, as a percentage of the fitted value,
# over the points with charge from low to high
proc measure::linearity {charges tots low high} {
    set xs {}; set ys {}
    foreach charge $charges tot $tots {
        if {$charge >= $low && $charge <= $high} {
            lappend xs $charge
            lappend ys $tot
        }
    }
    lassign [line_fit $xs $ys] intercept slope
    set worst 0.0
    foreach x $xs y $ys {
        set fitted [expr {$intercept + $slope * $x}]
        if {$fitted <= 0} {
            error "fitted value at $x is not positive"
        }
        set deviation [expr {100.0 * abs($y - $fitted) / $fitted}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# rising edges of a sampled logic waveform, with a hysteresis band
proc measure::rising_edges {samples low high} {
    set edges {}
    set state [expr {[lindex $samples 0 1] > $high ? "high" : "low"}]
    foreach sample $samples {
        lassign $sample time value
        if {$state eq "low" && $value > $high} {
            lappend edges $time
            set state high
        } elseif {$state eq "high" && $value < $low} {
            set state low
        }
    }
    return $edges
}

# edges beyond the injected hits: each injection claims the first edge within
# window after it; returns {false_hits missed_hits}
proc measure::false_hits {edges injections window} {
    set claimed {}
    set missed 0
    foreach injection [lsort -real $injections] {
        set found -1
        foreach edge $edges {
            if {$edge >= $injection && $edge <= $injection + $window && $edge ni $claimed} {
                set found $edge
                break
            }
        }
        if {$found < 0} {
            incr missed
        } else {
            lappend claimed $found
        }
    }
    return [list [expr {[llength $edges] - [llength $claimed]}] $missed]
}

# "name value" pairs, one a line, the value a number
proc measure::read_pairs {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set rows {}
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![measure::number [lindex $fields 1]]} {
            close $handle
            error "$path: cannot read '$line'"
        }
        lappend rows $fields
    }
    close $handle
    return $rows
}

# integrated output noise of each device from ngspice's "print all" of the
# noise2 plot: {device volts ...}, without the per-mechanism parts
proc measure::device_noise {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set devices [dict create]
    while {[gets $handle line] >= 0} {
        if {![regexp {^\s*onoise_total_(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            close $handle
            error "$path: '$value' is not a number"
        }
        # one whole device: a model instance with no mechanism suffix after it
        if {[regexp {^[nr]\.(.+)\.(nsg13_lv_[np]mos|nr1|r1)$} $name -> device]} {
            dict set devices $device $value
        }
    }
    close $handle
    if {[dict size $devices] == 0} {
        error "$path has no device noise"
    }
    return $devices
}

# root-sum-square of the devices whose names match each group's pattern
proc measure::group_noise {devices groups} {
    set sums [dict create]
    foreach {group pattern} $groups {
        set power 0.0
        set found 0
        dict for {device volts} $devices {
            if {[regexp $pattern $device]} {
                set power [expr {$power + $volts * $volts}]
                incr found
            }
        }
        if {$found == 0} {
            error "no device matches the group $group"
        }
        dict set sums $group [expr {sqrt($power)}]
    }
    return $sums
}
