# reads the integrated noise of each device (noise_totals.txt, as ngspice's
# "print all" writes it) and the gain (enc_inputs.txt), and prints the ENC of
# the input device, the folding source with its mirror, and the parallel noise
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]

set groups {
    input    {\.xpreamp\.xm1$}
    folding  {\.xpreamp\.(xm3|xm5|xr1|xr2|xc1)$}
    parallel {\.xfeedback\.}
}

if {[catch {
    set inputs [dict create]
    foreach row [measure::read_pairs [file join $folder enc_inputs.txt]] {
        dict set inputs {*}$row
    }
    foreach key {gain_mv_per_fc leakage_enc_e} {
        if {![dict exists $inputs $key]} {
            error "enc_inputs.txt has no $key"
        }
    }
    set volts_per_electron [expr {[dict get $inputs gain_mv_per_fc] * 1e-3 / 6241.5}]
    if {$volts_per_electron <= 0} {
        error "the gain is not positive"
    }
    set devices [measure::device_noise [file join $folder noise_totals.txt]]
    set parts [measure::group_noise $devices $groups]
    dict set parts parallel [expr {hypot([dict get $parts parallel], \
        [dict get $inputs leakage_enc_e] * $volts_per_electron)}]
} message]} {
    puts stderr "enc_parts: $message"
    exit 1
}
foreach name {input folding parallel} {
    puts [format "enc_%s_e = %.1f" $name [expr {[dict get $parts $name] / $volts_per_electron}]]
}
