package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. model fit.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# an ideal front end: OUT = VBL - min(gain q(t - lag), saturation), q = Q - I t, and a baseline
# that overshoots by overshoot_mv after the return, decaying with tau_us
proc front_end {charge {overshoot_mv 0.0} {tau_us 2.0}} {
    set vbl 0.38
    set gain 25.0
    set discharge 50.0
    set lag 30e-9
    set saturation 0.3
    set rows {}
    set back [expr {1e-6 + $lag + 1e-6 * ($charge - 0.037 / $gain * 1000.0) / $discharge}]
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$step * 1e-9}]
        set elapsed [expr {$time - 1e-6 - $lag}]
        set left [expr {$elapsed < 0.0 ? ($time < 1.0005e-6 ? 0.0 : $charge) : $charge - $discharge * 1e-3 * $elapsed * 1e9}]
        if {$left < 0.0} {
            set left 0.0
        }
        set drop [expr {min($gain * $left / 1000.0, $saturation)}]
        if {$time > $back && $overshoot_mv != 0.0} {
            set drop [expr {$drop - 1e-3 * $overshoot_mv * exp(-($time - $back) / ($tau_us * 1e-6))}]
        }
        lappend rows [list $time [expr {$vbl - $drop}] $vbl]
    }
    return $rows
}

set levels [dict create level_on 0.335 level_off 0.343 delay_on 3.0 delay_off 9.0]

test fit-known {an ideal front end gives back its gain, discharge, lag and threshold} -body {
    set runs [dict create 1 [front_end 1] 20 [front_end 20] 80 [front_end 80]]
    set parameters [fit::parameters $levels $runs 1e-6]
    dict with parameters {}
    list [near $gain_mv_per_fc 25.0 0.3] [near $discharge_na 50.0 0.2] [near $return_lag_ns 30.0 2.0] \
        [near $threshold_fc 1.8 0.02] [near $threshold_mv 45.0 0.01] [near $hysteresis_mv 8.0 0.01] \
        [near $saturation_mv 300.0 0.1] [near $delay_fall_ns 9.0 1e-9] $recovery_mv
} -result {1 1 1 1 1 1 1 1 0.0}

test fit-order {the runs in another order give the same discharge} -body {
    set runs [dict create 80 [front_end 80] 1 [front_end 1] 20 [front_end 20]]
    near [dict get [fit::parameters $levels $runs 1e-6] discharge_na] 50.0 0.2
} -result 1

test fit-recovery {an overshoot of the baseline after the largest charge is fitted with its sign} -body {
    set runs [dict create 1 [front_end 1] 20 [front_end 20] 80 [front_end 80 5.0 2.0]]
    set parameters [fit::parameters $levels $runs 1e-6]
    list [near [dict get $parameters recovery_mv] -5.0 0.3] [near [dict get $parameters recovery_us] 2.0 0.1]
} -result {1 1}

test fit-levels-swapped {levels out of order fail} -body {
    set runs [dict create 1 [front_end 1] 20 [front_end 20] 80 [front_end 80]]
    set swapped [dict create level_on 0.343 level_off 0.335 delay_on 3.0 delay_off 9.0]
    catch {fit::parameters $swapped $runs 1e-6}
} -result 1

test fit-no-return {a charge that never returns through the level fails} -body {
    set runs [dict create 1 [front_end 1] 20 [front_end 20] 80 [front_end 400]]
    catch {fit::parameters $levels $runs 1e-6}
} -result 1

test fit-two-runs {two runs are not enough} -body {
    catch {fit::parameters $levels [dict create 1 [front_end 1] 80 [front_end 80]] 1e-6}
} -result 1

test waveform-garbled {a waveform with a value that is not a number fails} -body {
    catch {fit::waveform [file join $cases front_end_garbled.txt]}
} -result 1

test printed-known {printed figures are read by name} -body {
    fit::printed "level_on = 0.3346\nnoise\nlevel_off = 3.4250e-01\n" {level_off level_on}
} -result {level_off 3.4250e-01 level_on 0.3346}

test printed-missing {a figure that is not printed fails} -body {
    catch {fit::printed "level_on = 0.3346\n" {level_on delay_on_ns}}
} -result 1

test printed-garbled {a figure printed as a word fails} -body {
    catch {fit::printed "delay_on_ns = nan\n" {delay_on_ns}}
} -result 1

cleanupTests
