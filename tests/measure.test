package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_script {script folder} {
    set env_backup [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::here .. scripts $script] 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $env_backup
    return [list $status $output]
}

proc case_folder {args} {
    set folder [makeDirectory case[incr ::case_count]]
    foreach {name source} $args {
        file copy -force [file join $::cases $source] [file join $folder $name]
    }
    return $folder
}
set case_count 0

test line-fit-known {a line through known points gives its slope and intercept} -body {
    lassign [measure::line_fit {1 2 3 4} {3 5 7 9}] intercept slope
    list [near $intercept 1.0 1e-12] [near $slope 2.0 1e-12]
} -result {1 1}

test line-fit-sign {a falling line keeps its negative slope} -body {
    lassign [measure::line_fit {1 2 3} {6 4 2}] intercept slope
    list [near $intercept 8.0 1e-12] [near $slope -2.0 1e-12]
} -result {1 1}

test line-fit-one-point {a fit of one point fails} -body {
    measure::line_fit {1} {2}
} -returnCodes error -match glob -result {*two or more*}

test linearity-straight {points on a line deviate by nothing} -body {
    near [measure::linearity {5 10 20 50 100} {0.1 0.2 0.4 1.0 2.0} 5 100] 0.0 1e-9
} -result 1

test linearity-known {a middle point 10% high pulls the fit to intercept 1/15 and slope 1} -body {
    # fitted values 16/15, 31/15 and 46/15; the worst is the middle point, 2/15 over 31/15
    near [measure::linearity {1 2 3} {1 2.2 3} 1 3] [expr {100.0 * 2.0 / 31.0}] 1e-9
} -result 1

test linearity-worst-first {the worst deviation is found at the low end} -body {
    set low_end [measure::linearity {5 10 20 50 100} {0.08 0.2 0.4 1.0 2.0} 5 100]
    set high_end [measure::linearity {5 10 20 50 100} {0.1 0.2 0.4 1.0 1.6} 5 100]
    list [expr {$low_end > 5}] [expr {$high_end > 5}] [expr {$low_end != $high_end}]
} -result {1 1 1}

test linearity-range {points outside the range are left out} -body {
    near [measure::linearity {3 5 10 20 50 100} {0.5 0.1 0.2 0.4 1.0 2.0} 5 100] 0.0 1e-9
} -result 1

test linearity-factor-two {a ToT that doubles at one charge shows as a large deviation} -body {
    expr {[measure::linearity {5 10 20 50 100} {0.1 0.4 0.4 1.0 2.0} 5 100] > 50}
} -result 1

test edges-count {two pulses give two rising edges at their times} -body {
    set samples {{0 0} {1 0} {2 1.2} {3 1.2} {4 0} {5 0} {6 1.2} {7 0}}
    measure::rising_edges $samples 0.36 0.84
} -result {2 6}

test edges-falling-ignored {a falling edge alone is no edge} -body {
    measure::rising_edges {{0 1.2} {1 1.2} {2 0} {3 0}} 0.36 0.84
} -result {}

test edges-hysteresis {a dip that stays above the low threshold is no new edge} -body {
    measure::rising_edges {{0 0} {1 1.2} {2 0.5} {3 1.2} {4 0}} 0.36 0.84
} -result {1}

test false-hits-none {each injection claims its own edge} -body {
    measure::false_hits {1.05e-6 2.03e-6} {1e-6 2e-6} 200e-9
} -result {0 0}

test false-hits-second-edge {a second edge after one injection is false} -body {
    measure::false_hits {1.05e-6 1.6e-6 2.03e-6} {1e-6 2e-6} 200e-9
} -result {1 0}

test false-hits-early-edge {an edge before its injection is false and the injection is missed} -body {
    measure::false_hits {0.95e-6} {1e-6} 200e-9
} -result {1 1}

test false-hits-order {injections given out of order claim the same edges} -body {
    list [measure::false_hits {1.05e-6 2.03e-6 3.1e-6} {2e-6 1e-6} 200e-9] \
         [measure::false_hits {1.05e-6 2.03e-6 3.1e-6} {1e-6 2e-6} 200e-9]
} -result {{1 0} {1 0}}

test tot-fit-line {a straight ToT line prints zero linearity and its 100 fC value} -body {
    run_script tot_fit.tcl [case_folder tot.txt tot_line.txt]
} -result {0 {linearity_pct = 0.000
linearity_3fc_pct = 0.000
tot_100fc_us = 2.0000}}

test tot-fit-bowed {a short 3 fC point moves only the 3 fC figure} -body {
    lassign [run_script tot_fit.tcl [case_folder tot.txt tot_bowed.txt]] status output
    regexp {linearity_pct = (\S+)\s+linearity_3fc_pct = (\S+)} $output -> main stretch
    list $status [near $main 0.0 1e-3] [expr {$stretch > 10}]
} -result {0 1 1}

test tot-fit-garbled {a garbled table fails} -body {
    lindex [run_script tot_fit.tcl [case_folder tot.txt tot_garbled.txt]] 0
} -result 1

test tot-fit-missing-point {a table without the 3 fC point fails} -body {
    lindex [run_script tot_fit.tcl [case_folder tot.txt tot_missing_point.txt]] 0
} -result 1

test tot-fit-missing-file {no table fails} -body {
    lindex [run_script tot_fit.tcl [case_folder]] 0
} -result 1

test hit-count-extra {two pulses after one injection give one false hit} -body {
    run_script hit_count.tcl [case_folder hit.txt hit_two_pulses.txt injections.txt injections_one.txt]
} -result {0 {false_hits = 1
missed_hits = 0}}

test hit-count-garbled {a garbled waveform fails} -body {
    lindex [run_script hit_count.tcl [case_folder hit.txt tot_garbled.txt injections.txt injections_one.txt]] 0
} -result 1

test hit-count-missing {no injection list fails} -body {
    lindex [run_script hit_count.tcl [case_folder hit.txt hit_two_pulses.txt]] 0
} -result 1

cleanupTests
