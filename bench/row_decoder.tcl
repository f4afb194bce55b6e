# Checks the row_decoder run that bench/row_decoder.sp writes

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas wordlines.tcl]

set plot [rawfile::read_last [file join $env(SIGNOFF_DIR) row_decoder.raw]]
set traces [dict get $plot columns]

# rawfile names in lower case, as the checks ask for them
set lowered [dict create]
dict for {name values} $traces {
    dict set lowered [string tolower $name] $values
}
# The latches settle while CLK is low, so no register or predecoded line is timed from the rising edge.
set result [wordlines::check $lowered [wordlines::cycles] 10e-9 16 {} {}]

foreach message [dict get $result messages] {
    puts $message
}
puts [format "wl_on_ns = %.4f" [expr {[dict get $result line_on] * 1e9}]]
puts [format "wl_off_ns = %.4f" [expr {[dict get $result line_off] * 1e9}]]
puts "decoder_errors = [dict get $result errors]"
