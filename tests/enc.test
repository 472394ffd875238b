package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

proc run_enc {args} {
    set folder [makeDirectory case[incr ::case_count]]
    foreach {name source} $args {
        file copy -force [file join $::cases $source] [file join $folder $name]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::here .. scripts enc_parts.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}
set case_count 0

# 25 mV/fC is 4.0054e-6 V per electron, so 3 mV is 749.0 e-
test enc-known {each group is its devices' root-sum-square over the gain} -body {
    run_enc noise_totals.txt noise_totals.txt enc_inputs.txt enc_inputs.txt
} -result {0 {enc_input_e = 749.0
enc_folding_e = 558.3
enc_parallel_e = 55.8}}

test enc-leakage {the leakage adds to the parallel group in quadrature} -body {
    lindex [split [lindex [run_enc noise_totals.txt noise_totals.txt enc_inputs.txt enc_inputs_leakage.txt] 1] "\n"] 2
} -result {enc_parallel_e = 114.5}

test enc-mechanisms-left-out {a device's per-mechanism lines do not count again} -body {
    set devices [measure::device_noise [file join $cases noise_totals.txt]]
    dict get $devices xchannel.xcore.xfeedback.xm7
} -result 2.0e-04

test enc-group-order {the same groups come out whichever order the devices are listed in} -body {
    set forward [measure::group_noise {a.xm1 3.0 b.xm1 4.0 c.xm2 1.0} {one {\.xm1$} two {\.xm2$}}]
    set backward [measure::group_noise {c.xm2 1.0 b.xm1 4.0 a.xm1 3.0} {one {\.xm1$} two {\.xm2$}}]
    list [dict get $forward one] [dict get $backward one] [dict get $forward two]
} -result {5.0 5.0 1.0}

test enc-empty-group {a group that matches no device fails} -body {
    measure::group_noise {a.xm1 3.0} {one {\.xm9$}}
} -returnCodes error -match glob -result {*no device matches*}

test enc-no-gain {inputs without the gain fail} -body {
    lindex [run_enc noise_totals.txt noise_totals.txt enc_inputs.txt enc_inputs_no_gain.txt] 0
} -result 1

test enc-garbled {a garbled noise value fails} -body {
    lindex [run_enc noise_totals.txt noise_totals_garbled.txt enc_inputs.txt enc_inputs.txt] 0
} -result 1

test enc-missing {no noise table fails} -body {
    lindex [run_enc enc_inputs.txt enc_inputs.txt] 0
} -result 1

cleanupTests
