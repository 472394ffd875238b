set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build counter_tb]}]
file mkdir $folder
cd $folder

set sources {}
foreach file {model/channel_model.sv rtl/tot_counter.sv tb/counter_tb.sv} {
    lappend sources [file join $root $file]
}
if {[catch {exec iverilog -g2012 -o counter_tb.vvp {*}$sources 2>@1} message]} {
    puts stderr "counter_tb: compilation failed\n$message"
    exit 1
}
if {$message ne ""} {
    puts $message
}

# signoff takes a non-zero exit for a run it could not judge, so the bench's failures leave as
# its figure and only a broken run exits 1
if {[catch {exec vvp -n counter_tb.vvp +no_fatal 2>@1} output]} {
    puts stderr "counter_tb: the run failed\n$output"
    exit 1
}
puts $output
