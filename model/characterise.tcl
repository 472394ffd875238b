# the model bench: block runs at the corner, the model's parameters, and the model against the
# transistors at 50 fC; runs in $SIGNOFF_DIR and fails on any failed run or fit
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
source [file join $here fit.tcl]

proc deck {name} {
    global root env
    set handle [open [file join $root model $name.spice] r]
    set lines [split [read $handle] "\n"]
    close $handle
    set deck [lindex $lines 0]
    append deck "\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append deck [join [lrange $lines 1 end] "\n"]
    set handle [open $name.sp w]
    puts $handle $deck
    close $handle
}

# an operating point that falls back to a transient one, or any error, voids the run; a gmin
# stepping that fails and is followed by one that completes does not
proc simulate {name} {
    deck $name
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice $name: $message"
    }
    set handle [open $name.log r]
    set log [read $handle]
    close $handle
    foreach pattern {{Transient op} {timestep too small} {[Ee]rror} {DC solution failed} {source stepping failed}} {
        if {[regexp -line ".*$pattern.*" $log line]} {
            error "ngspice $name: $line"
        }
    }
    return $log
}

# the model's ToT at one charge, its parameters set by defparam
proc model_tot {parameters charge} {
    global root
    set handle [open parameters.sv w]
    puts $handle "module parameters;"
    dict for {name value} $parameters {
        puts $handle "    defparam model_tot.channel.$name = $value;"
    }
    puts $handle "endmodule"
    close $handle
    exec iverilog -g2012 -o model_tot.vvp -Pmodel_tot.charge_fc=$charge \
        [file join $root model channel_model.sv] [file join $root model model_tot.sv] parameters.sv 2>@1
    set output [exec vvp -n model_tot.vvp]
    return [dict get [fit::printed $output model_tot_ns] model_tot_ns]
}

if {[catch {
    cd $env(SIGNOFF_DIR)
    set handle [open .spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach library [lsort [glob [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        puts $handle "osdi $library"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle

    set discriminator [fit::printed [simulate discriminator] {level_on level_off delay_on_ns delay_off_ns}]
    dict with discriminator {}
    set levels [dict create level_on $level_on level_off $level_off delay_on $delay_on_ns delay_off $delay_off_ns]

    simulate front_end
    set runs {}
    foreach charge {1 20 80} {
        dict set runs $charge [fit::waveform out_${charge}fc.txt]
    }
    set parameters [fit::parameters $levels $runs 1e-6]

    set transistors [fit::printed [simulate transistors] {settle_mv hit_before tot_ns rise_ns}]
    if {[dict get $transistors settle_mv] > 5.0} {
        error "the channel is [dict get $transistors settle_mv] mV off its baseline before the charge"
    }
    set transistor_tot [dict get $transistors tot_ns]
    set model [model_tot $parameters 50.0]
} message]} {
    puts stderr "model: $message"
    exit 1
}

dict for {name value} $parameters {
    puts [format "%s = %.5g" $name $value]
}
puts [format "transistor_tot_ns = %.5g" $transistor_tot]
puts [format "model_tot_ns = %.5g" $model]
puts [format "tot_error_pct = %.4g" [expr {100.0 * abs($model - $transistor_tot) / $transistor_tot}]]
