# reads the HIT waveform (hit.txt: time volts) and the injection times
# (injections.txt: time) from the run folder and prints the false hits
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set supply [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
if {[catch {
    set samples [measure::read_table [file join $folder hit.txt] 2]
    set injections {}
    foreach row [measure::read_table [file join $folder injections.txt] 1] {
        lappend injections [lindex $row 0]
    }
    set edges [measure::rising_edges $samples [expr {0.3 * $supply}] [expr {0.7 * $supply}]]
    lassign [measure::false_hits $edges $injections 200e-9] false missed
} message]} {
    puts stderr "hit_count: $message"
    exit 1
}
puts "false_hits = $false"
puts "missed_hits = $missed"
