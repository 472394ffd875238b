source [file join [file dirname [info script]] measure.tcl]

proc write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc run_folder {folder bench corner} {
    file join $folder $bench spec $bench $corner
}

# residuals in percent of the line fitted to the transistor points
proc residual_rows {rows intercept slope} {
    set result {}
    foreach row $rows {
        lassign $row charge tot
        set fitted [expr {$intercept + $slope * $charge}]
        if {$fitted <= 0} {
            error "fitted value at $charge fC is not positive"
        }
        lappend result [list $charge $tot [format %.4f [expr {100.0 * ($tot - $fitted) / $fitted}]]]
    }
    return $result
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/datasheet.tcl FOLDER RECORD"
    exit 2
}
lassign $argv folder record

if {[catch {
    set transistor [measure::read_table [file join [run_folder $folder tot_sweep tt] tot.txt] 2]
    set xs {}; set ys {}
    foreach row $transistor {
        lassign $row charge tot
        if {$tot <= 0} {
            error "tot_sweep has no ToT at $charge fC"
        }
        if {$charge >= 5 && $charge <= 100} {
            lappend xs $charge
            lappend ys $tot
        }
    }
    if {[llength $xs] != 5} {
        error "tot_sweep has [llength $xs] points from 5 to 100 fC, not 5"
    }
    lassign [measure::line_fit $xs $ys] intercept slope
    write_rows [file join $folder tot_transistor.txt] [residual_rows $transistor $intercept $slope]
    write_rows [file join $folder tot_model.txt] [residual_rows [measure::read_table $record 2] $intercept $slope]

    set handle [open [file join $folder noise spec values.csv] r]
    set enc [dict create]
    foreach line [split [read $handle] "\n"] {
        lassign [split $line ,] row corner value
        if {$row eq "enc" && [measure::number $value]} {
            dict set enc $corner $value
        }
    }
    close $handle
    set rows {}
    foreach corner {tt ss_cold ss_hot ff_hot} {
        if {![dict exists $enc $corner]} {
            error "the noise run has no enc at $corner"
        }
        lappend rows [list $corner [dict get $enc $corner]]
    }
    write_rows [file join $folder enc.txt] $rows

    # columns: time, OUT, HIT
    foreach charge {3 20 100} {
        set path [file join [run_folder $folder waveforms tt] waveform_${charge}fc.txt]
        measure::read_table $path 3
        file copy -force $path [file join $folder waveform_${charge}fc.txt]
    }

    set path [file join [run_folder $folder psrr tt] psrr_curve.txt]
    measure::read_table $path 2
    file copy -force $path [file join $folder psrr.txt]
} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
puts [format "datasheet: line fitted 5 to 100 fC: %.5f us + %.6f us/fC" $intercept $slope]
