# reads charge_fc and tot_us pairs from tot.txt in the run folder and prints
# the linearity figures
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
if {[catch {
    set rows [measure::read_table [file join $folder tot.txt] 2]
    set charges {}; set tots {}
    foreach row $rows {
        lassign $row charge tot
        if {$tot <= 0} {
            error "no ToT at $charge fC"
        }
        lappend charges $charge
        lappend tots $tot
    }
    foreach wanted {3 5 10 20 50 100} {
        if {[lsearch -real $charges $wanted] < 0} {
            error "tot.txt has no $wanted fC point"
        }
    }
    set linearity [measure::linearity $charges $tots 5 100]
    set linearity_3fc [measure::linearity $charges $tots 3 100]
    set tot_100fc [lindex $tots [lsearch -real $charges 100]]
} message]} {
    puts stderr "tot_fit: $message"
    exit 1
}
puts [format "linearity_pct = %.3f" $linearity]
puts [format "linearity_3fc_pct = %.3f" $linearity_3fc]
puts [format "tot_100fc_us = %.4f" $tot_100fc]
