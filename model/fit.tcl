namespace eval fit {}

# OUT against time from wrdata: {time out time vbl} rows -> {time out vbl} rows
proc fit::waveform {path} {
    set rows {}
    foreach row [measure::read_table $path 4] {
        lassign $row time out other vbl
        lappend rows [list $time $out $vbl]
    }
    return $rows
}

# first time after start at which OUT crosses level downward (down) or upward (up)
proc fit::crossing {rows level direction start} {
    set previous {}
    foreach row $rows {
        lassign $row time out
        if {$time < $start} {
            continue
        }
        if {$previous ne {}} {
            lassign $previous time0 out0
            set crossed [expr {$direction eq "down" ? ($out0 >= $level && $out < $level) : ($out0 <= $level && $out > $level)}]
            if {$crossed} {
                return [expr {$time0 + ($level - $out0) * ($time - $time0) / ($out - $out0)}]
            }
        }
        set previous $row
    }
    error "OUT does not cross $level going $direction after $start s"
}

# largest step of OUT below VBL after start, in volts
proc fit::deepest_step {rows start} {
    set deepest {}
    foreach row $rows {
        lassign $row time out vbl
        if {$time < $start} {
            continue
        }
        set step [expr {$vbl - $out}]
        if {$deepest eq {} || $step > $deepest} {
            set deepest $step
        }
    }
    if {$deepest eq {}} {
        error "no samples after $start s"
    }
    return $deepest
}

# VBL - OUT at a time, interpolated
proc fit::step_at {rows at} {
    set previous {}
    foreach row $rows {
        lassign $row time out vbl
        if {$time >= $at && $previous ne {}} {
            lassign $previous time0 out0 vbl0
            set share [expr {$time > $time0 ? ($at - $time0) / ($time - $time0) : 0.0}]
            return [expr {($vbl0 - $out0) + $share * (($vbl - $out) - ($vbl0 - $out0))}]
        }
        set previous $row
    }
    error "no sample at $at s"
}

# model parameters from the discriminator's levels and delays (volts, ns) and the front end's
# OUT at three charges (fC -> rows); the charge starts at start
proc fit::parameters {levels runs start} {
    dict with levels {}
    set charges [lsort -real [dict keys $runs]]
    if {[llength $charges] != 3} {
        error "three front-end runs needed, got [llength $charges]"
    }
    lassign $charges small low high
    if {$level_off <= $level_on} {
        error "the discriminator's levels are not in order: on $level_on, off $level_off"
    }

    # threshold charge from the smallest charge's peak, which the discharge already cuts
    set vbl [lindex [lindex [dict get $runs $small] 0] 2]
    set peak_gain [expr {1000.0 * [fit::deepest_step [dict get $runs $small] $start] / $small}]
    if {$peak_gain <= 0.0} {
        error "no step at $small fC"
    }
    set threshold_mv [expr {1000.0 * ($vbl - $level_on)}]
    set saturation [expr {1000.0 * [fit::deepest_step [dict get $runs $high] $start]}]

    # the return through the trailing level: t = (Q - Q_off)/I + lag
    set returns {}
    foreach charge [list $low $high] {
        set rows [dict get $runs $charge]
        set down [fit::crossing $rows $level_off down $start]
        dict set returns $charge [fit::crossing $rows $level_off up $down]
    }
    set spread [expr {[dict get $returns $high] - [dict get $returns $low]}]
    if {$spread <= 0.0} {
        error "the larger charge returns first"
    }
    set discharge [expr {1e-6 * ($high - $low) / $spread}]

    # charge gain from the return's slope over the 40 mV below the trailing level
    set rows [dict get $runs $low]
    set down [fit::crossing $rows $level_off down $start]
    set slope [expr {0.04 / ([dict get $returns $low] - [fit::crossing $rows [expr {$level_off - 0.04}] up $down])}]
    set gain [expr {1e-3 * $slope / $discharge}]
    set release [expr {1000.0 * ($vbl - $level_off) / $gain}]
    set lag [expr {1e9 * ([dict get $returns $low] - $start) - 1000.0 * ($low - $release) / $discharge}]

    # rise: the front end at the lower charge reaching the leading level, then the discriminator
    set reach [expr {1e9 * ([fit::crossing [dict get $runs $low] $level_on down $start] - $start)}]

    # baseline after the largest charge, 1 us and 3 us after its return
    set rows [dict get $runs $high]
    set back [dict get $returns $high]
    set early [expr {1000.0 * ([fit::step_at $rows [expr {$back + 1e-6}]] - [fit::step_at $rows $start])}]
    set late [expr {1000.0 * ([fit::step_at $rows [expr {$back + 3e-6}]] - [fit::step_at $rows $start])}]
    if {abs($early) < 0.5} {
        set recovery_mv 0.0
        set recovery_us 1.0
    } elseif {$early * $late > 0.0 && abs($late) < abs($early)} {
        set recovery_us [expr {2.0 / log($early / $late)}]
        set recovery_mv [expr {$early * exp(1.0 / $recovery_us)}]
    } else {
        error "the baseline after $high fC does not recover: $early mV, then $late mV"
    }

    return [dict create \
        gain_mv_per_fc $gain \
        saturation_mv $saturation \
        discharge_na $discharge \
        threshold_fc [expr {$threshold_mv / $peak_gain}] \
        threshold_mv $threshold_mv \
        hysteresis_mv [expr {1000.0 * ($level_off - $level_on)}] \
        return_lag_ns $lag \
        delay_rise_ns [expr {$reach + $delay_on}] \
        delay_fall_ns $delay_off \
        recovery_mv $recovery_mv \
        recovery_us $recovery_us]
}

# "name = number" lines of an ngspice log
proc fit::printed {text names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![measure::number $value]} {
            error "$name is not printed as a number"
        }
        dict set values $name $value
    }
    return $values
}
