# Curves for the datasheet's plots, read from the run folders of one `signoff run signoff/butwing.toml`
# usage: tclsh scripts/datasheet_curves.tcl RUN_FOLDER OUT_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas snm.tcl]
source [file join $root meas breakdown.tcl]
source [file join $root meas spotsweep.tcl]

if {[llength $argv] != 2} {
    error "usage: tclsh scripts/datasheet_curves.tcl RUN_FOLDER OUT_FOLDER"
}
lassign $argv run out
set spec [file join $run spec]
if {![file isdirectory $spec]} {
    error "no spec folder in $run"
}
file mkdir $out

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

proc butterfly_curves {folder} {
    set forcedQ [rawfile::read_last [file join $folder fresh_q.raw]]
    set forcedQb [rawfile::read_last [file join $folder fresh_qb.raw]]
    return [list [rawfile::vector $forcedQ v(q)] [rawfile::vector $forcedQ v(qb)] \
        [rawfile::vector $forcedQb v(q)] [rawfile::vector $forcedQb v(qb)] \
        [lindex [rawfile::vector $forcedQ v(vdd)] 0]]
}

# butterfly of the spot-free extracted cell at the hold SNM's worst corner, with its squares
set corner sf
lassign [butterfly_curves [file join $spec breakdown $corner]] qA qbA qB qbB vdd
set rows {}
foreach q $qA qb $qbA {
    lappend rows [list Q_forced $q $qb]
}
foreach q $qB qb $qbB {
    lappend rows [list QB_forced $q $qb]
}
write_table [file join $out butterfly.csv] {curve q_v qb_v} $rows
set squares [nested::squares $qA $qbA $qB $qbB]
set rows {}
foreach lobe {upper lower} {
    set square [dict get $squares $lobe]
    if {[llength $square] != 3} {
        error "the $lobe lobe at $corner has no square"
    }
    lappend rows [list $lobe {*}$square]
}
write_table [file join $out butterfly_squares.csv] {lobe q_v qb_v side_v} $rows
set snm [dict get [snm::butterfly $qA $qbA $qB $qbB] snm]
puts [format "butterfly: %s, %.2f V, spot-free SNM %.1f mV" $corner $vdd [expr {1000 * $snm}]]

# SNM against spot current at the n-source, the worst location of both cells at ss
set corner ss
set rows {}
foreach {cell bench} {8T breakdown 6T sram6t} {
    set folder [file join $spec $bench $corner]
    lassign [butterfly_curves $folder] qA qbA qB qbB vdd
    lappend rows [list $cell 0 [spotsweep::margin $qA $qbA $qB $qbB]]
    foreach side {q qb} {
        set forcedQ [spotsweep::split [rawfile::read_last [file join $folder ${side}_nsource_q.raw]]]
        set forcedQb [spotsweep::split [rawfile::read_last [file join $folder ${side}_nsource_qb.raw]]]
        foreach curveA $forcedQ curveB $forcedQb {
            set size [dict get $curveA size]
            set margin [spotsweep::margin [dict get $curveA q] [dict get $curveA qb] [dict get $curveB q] [dict get $curveB qb]]
            dict lappend sweeps $cell,$side [list $size $margin]
        }
    }

    # the worse of the two sides at each size
    foreach pointQ [dict get $sweeps $cell,q] pointQb [dict get $sweeps $cell,qb] {
        lassign $pointQ size marginQ
        lassign $pointQb sizeQb marginQb
        if {abs($size - $sizeQb) > 1e-9 * abs($size)} {
            error "$cell: K = $size on the Q side meets K = $sizeQb on the QB side"
        }
        lappend rows [list $cell [breakdown::current $size $vdd] [expr {min($marginQ, $marginQb)}]]
    }
}
write_table [file join $out spot_sweep.csv] {cell current_a snm_v} $rows
puts "spot sweep: $corner, [llength $rows] points"

# read waveform at the slowest read corner, reading a 1
set corner ss_temp_-40
set path [file join $spec read_access $corner read_one.raw]
set plot [rawfile::read_last $path]
set rows {}
foreach time [rawfile::vector $plot time] rwl [rawfile::vector $plot v(rwl)] rbl [rawfile::vector $plot v(rbl)] \
        se [rawfile::vector $plot v(se)] q [rawfile::vector $plot v(q)] {
    lappend rows [list $time $rwl $rbl $se $q]
}
write_table [file join $out read_waveform.csv] {time_s rwl_v rbl_v se_v q_v} $rows
puts "read waveform: $corner, [llength $rows] points"
