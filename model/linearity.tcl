# the model's ToT record at tt, every 1 fC from 3 to 100 fC and every 0.1 fC from 2 fC, with its
# deviation from the straight line fitted 5 to 100 fC; writes build/linearity
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]

set folder [file join $root build linearity]
file mkdir $folder
if {[catch {
    exec iverilog -g2012 -o [file join $folder linearity.vvp] \
        [file join $here channel_model.sv] [file join $here linearity.sv] 2>@1
    set output [exec vvp -n [file join $folder linearity.vvp]]
    set charges {}
    set tots {}
    set silent {}
    foreach line [split $output "\n"] {
        if {![regexp {^record (\S+) (\S+)$} $line -> charge tot]} {
            continue
        }
        if {![measure::number $charge] || ![measure::number $tot]} {
            error "cannot read '$line'"
        }
        if {$tot < 0} {
            lappend silent $charge
        } else {
            lappend charges $charge
            lappend tots [expr {$tot / 1000.0}]
        }
    }
    if {[llength $charges] < 98} {
        error "only [llength $charges] charges gave a hit"
    }
    set linearity [measure::linearity $charges $tots 5 100]
    set linearity_3fc [measure::linearity $charges $tots 3 100]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

set handle [open [file join $folder record.txt] w]
puts $handle "# make linearity: the model's ToT at tt; charge_fc tot_us"
foreach charge $charges tot $tots {
    puts $handle [format "%.1f %.5f" $charge $tot]
}
close $handle

set lowest [lindex $charges 0]
set summary [list \
    "model record at tt, [llength $charges] charges from $lowest to 100 fC" \
    "no hit at [join $silent {, }] fC" \
    [format "deviation from the line fitted 5 to 100 fC: %.2f%%" $linearity] \
    [format "deviation from the line fitted 3 to 100 fC: %.2f%%" $linearity_3fc]]
set handle [open [file join $folder summary.txt] w]
puts $handle [join $summary "\n"]
close $handle
puts [join $summary "\n"]
