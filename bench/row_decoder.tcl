# Checks the row_decoder run that bench/row_decoder.sp writes

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas wordlines.tcl]

set plot [rawfile::read_last [file join $env(SIGNOFF_DIR) row_decoder.raw]]
set traces [dict get $plot columns]
set registers {v(a0_q) v(a1_q) v(a2_q) v(a3_q) v(we_q) v(re_q)}
set predecoded {}
foreach line {pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3} {
    lappend predecoded v(xdec.$line)
}

# rawfile names in lower case, as the checks ask for them
set lowered [dict create]
dict for {name values} $traces {
    dict set lowered [string tolower $name] $values
}
set result [wordlines::check $lowered [wordlines::cycles] 10e-9 16 $registers $predecoded]

foreach message [dict get $result messages] {
    puts $message
}
puts [format "wl_on_ns = %.4f" [expr {[dict get $result line_on] * 1e9}]]
puts [format "wl_off_ns = %.4f" [expr {[dict get $result line_off] * 1e9}]]
puts [format "clk_to_q_ns = %.4f" [expr {[dict get $result clock_to_register] * 1e9}]]
puts [format "predecode_ns = %.4f" [expr {[dict get $result predecode] * 1e9}]]
puts "decoder_errors = [dict get $result errors]"
