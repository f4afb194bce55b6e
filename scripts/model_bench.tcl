# Model bench: the timed model's corner table from block runs, and the model against the transistors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rawfile.tcl]
source [file join $root meas model.tcl]

proc fail {message} {
    puts "Error: $message"
    exit 1
}

# The transistors read only the polarity that the model finds slower, to save a 60 s run, unless
# BUTWING_MODEL_POLARITIES=both (make model-tables) asks for both.
set polarity_mode worse
if {[info exists env(BUTWING_MODEL_POLARITIES)]} {
    set polarity_mode $env(BUTWING_MODEL_POLARITIES)
}
if {$polarity_mode ni {worse both}} {
    fail "model_bench: BUTWING_MODEL_POLARITIES is worse or both, not $polarity_mode"
}
foreach name {CORNER VDD TEMP DIR HEADER NETLIST} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        fail "model_bench: SIGNOFF_$name is not set; run it through signoff"
    }
}
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)
set half [expr {$vdd / 2.0}]
set tenth [expr {$vdd / 10.0}]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# deck framing
# The kit's models and our cells come from signoff's header and netlist. The supply goes last
# because the last .param wins. ngspice can lose one of the last parameters defined twice when it
# stands without braces, so a line of spares follows, as in signoff's own decks.
proc frame {title body params} {
    global env
    set text "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body\n"
    dict for {name value} $params {
        append text ".param $name=$value\n"
    }
    set spares {}
    for {set i 0} {$i < 20} {incr i} {
        lappend spares "model_spare$i=0"
    }
    append text ".param [join $spares]\n.end\n"
    return $text
}

# A deck's .include paths are relative to its own folder.
proc absolute_includes {text folder} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set line ".include [file normalize [file join $folder $path]]"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

proc ngspice {name deck} {
    global folder
    spit [file join $folder $name.sp] $deck
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    set text [slurp $log]
    set errors {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|too many iterations|no such vector} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {[llength $errors] > 0} {
        fail "$name run: [join [lrange $errors 0 4] {; }] (see $log)"
    }
    if {$status} {
        fail "$name run: ngspice failed ($message), see $log"
    }
    return $text
}

proc vector {plot name} {
    if {[catch {rawfile::vector $plot $name} values]} {
        fail $values
    }
    return $values
}

proc measure {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail $result
    }
    return $result
}

# block runs
set inputs {we re a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15}
set outputs {wer rer ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15}

# Three short decks, since a deck holds the kit's models in well under a second: each circuit then
# takes only the time steps of its own edges.
proc column_deck {} {
    set text {.csparam vsup={vdd}

Vdd vdd 0 {vdd}

* two read columns on one forced RBL, each through its own ammeter
* Column a has every read wordline low and gives the bitline capacitance. Column b has its far-end
* cell selected and gives the read current. Every cell stores 1 (Q tied high), the leakiest case
* for the unselected ones. The forced RBL is swept in DC, then falls from VDD to 0 in 200 ps. The
* RBL wire's resistors are left out, since the cells carry the wire's capacitance and nothing
* here depends on where along the line the charge sits.
Vforce rbl 0 dc {vdd} pwl(0 {vdd} 0.2n {vdd} 0.4n 0)
Vcola rbl rbla 0
Vcolb rbl rblb 0
Xprecharge_a vdd rbla vdd vdd vdd rbl_precharge
Xsense_a rbla 0 sa 0 so_sense_a vdd 0 read_sense
Xprecharge_b vdd rblb vdd vdd vdd rbl_precharge
Xsense_b rblb 0 sb 0 so_sense_b vdd 0 read_sense
}
    foreach column {a b} {
        for {set row 0} {$row < 16} {incr row} {
            set rwl [expr {$column eq "b" && $row == 15 ? "vdd" : 0}]
            append text "X$column$row 0 $rwl vdd vdd rbl$column vdd 0 vdd 0 bitcell8t\n"
        }
    }
    append text {
.control
option klu
set filetype=ascii
save v(rbl) v(so_sense_a) i(vcola) i(vcolb)
dc Vforce 0 $&vsup 0.01
write column_dc.raw
tran 2p 0.5n
write column_tran.raw
.endc
}
    return $text
}

proc replica_deck {} {
    global root
    set text {.param edge=100p
.include ../spice/replica.spice
.include ../bench/critical_array.spice
.include ../bench/critical_states.ic

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* the core with every real wordline low and every bitline high, its dummy row on its own row
* driver as the decoder drives it, and its replica column on the replica's precharge and sense
* CLK is high and precharge is released before REN rises, so the replica runs through to SE.
.subckt replica_core DWWL DRWL DRBL VDD VSS
}
    append text "Xarray [lrepeat 32 VSS] [lrepeat 48 VDD] DWWL DRWL DRBL VDD VSS array16x16\n.ends replica_core\n"

    # the stand-in's real cells store 1
    for {set index 0} {$index < 16} {incr index} {
        foreach {row column} [list 15 $index $index 15] {
            append text ".ic v(xdut.xarray.q_${row}_$column)=\{vdd\} v(xdut.xarray.qb_${row}_$column)=0\n"
        }
    }
    append text {Vclk clk_in 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd})
Vpchb pchb_in 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd})
Vren ren_in 0 pwl(0 0 1n 0 {1n+edge} {vdd})
Xbclk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_4
Xbpchb pchb_in 0 0 vio vio pchb sky130_fd_sc_hd__buf_4
Xbren ren_in 0 0 vio vio ren sky130_fd_sc_hd__buf_4
Xdriver vdd vdd 0 ren dwwl drwl vdd 0 0 0 vdd 0 0 0 vdd 0 wl_driver
Xdut dwwl drwl drbl vdd 0 replica_core
Xslice pchb 0 drbl rdone vdd 0 replica_slice
Xreplica rdone clk se vdd 0 replica

* one more cell on the far end of the dummy RWL, its RBL held at VDD through an ammeter, for the
* stack current as the wordline rises (it adds an 18th cell's gate to the dummy row of 17)
Vstack vdd rblp 0
Xprobe 0 xdut.xarray.drwl_16_16 vdd vdd rblp vdd 0 vdd 0 bitcell8t

* SE across the 16 columns' latches and the four strap slices, as in the top
* Column 14 reads a 0 with its RBL precharged and column 15 a 1 with its RBL discharged, each
* latch holding the other value. Their outputs run to the pins as in the top and load a kit register.
}
    for {set strap 0} {$strap < 4} {incr strap} {
        append text "Xstrap$strap se 0 vdd vdd 0 strap_slice\n"
    }
    for {set column 0} {$column < 16} {incr column} {
        set rbl [expr {$column == 15 ? 0 : "vdd"}]
        append text "Xsense$column $rbl se qs$column 0 so_sense$column vdd 0 read_sense\n"
    }
    append text {Rq14 qs14 q14 22.5
Cq14 q14 0 4.5f
Rq15 qs15 q15 22.5
Cq15 q15 0 4.5f
Xqreg14 0 q14 0 0 vio vio qreg14 sky130_fd_sc_hd__dfxtp_1
Xqreg15 0 q15 0 0 vio vio qreg15 sky130_fd_sc_hd__dfxtp_1
.ic v(xsense14.lb)=0 v(xsense14.lf)={vdd} v(q14)={vdd}
.ic v(xsense15.lb)={vdd} v(xsense15.lf)=0 v(q15)=0

.control
option klu
set filetype=ascii
save i(vstack) v(drwl) v(xdut.xarray.drwl_16_16) v(drbl) v(rdone) v(se) v(q14) v(q15) v(xsense14.lb) v(xsense14.lf) v(xsense15.lb) v(xsense15.lf)
tran 10p 5n
write replica.raw
.endc
}
    return [absolute_includes $text [file join $root bench]]
}

proc registers_deck {} {
    global root inputs outputs
    set text {.param edge=100p
.include ../spice/control.spice

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* control's input latches with their clock buffer and enables, each input on its own kit buffer
* The dummy row is held off, so the latches open as soon as CLK falls. CLK rises every 2 ns from
* 1 ns and stays high for 1 ns. The first edge closes on 0, and the next two capture 1 and 0 with
* 1 ns of setup for reference. The fourth and fifth capture 1 and 0 with the data of latch k
* arriving (0.03 k - 0.02) ns before the edge, and the last two hold 1 and 0 with the data of
* latch k leaving (0.12 - 0.02 k) ns after it, so a latch short of setup has hold to spare.
}
    set clock "0 0"
    foreach rise {1 3 5 7 9 11 13} {
        append clock " ${rise}n 0 {${rise}n+edge} {vdd} [expr {$rise + 1}]n {vdd} {[expr {$rise + 1}]n+edge} 0"
    }
    append text "Vrclk rclk_in 0 pwl($clock)\nXbrclk rclk_in 0 0 vio vio rclk sky130_fd_sc_hd__buf_4\n"
    set k 0
    foreach input $inputs {
        set setup [expr {0.03 * $k - 0.02}]
        set hold [expr {0.12 - 0.02 * $k}]
        set edges {}
        foreach {at level} [list 2.0 1 4.0 0 [expr {7 - $setup}] 1 [expr {9 - $setup}] 0 10.0 1 [expr {11 + $hold}] 0 [expr {13 + $hold}] 1] {
            set at [format %.3f $at]
            set before [expr {$level ? 0 : "{vdd}"}]
            set after [expr {$level ? "{vdd}" : 0}]
            append edges " ${at}n $before {${at}n+edge} $after"
        }
        append text "V$input ${input}_in 0 pwl(0 0$edges)\nXb$input ${input}_in 0 0 vio vio $input sky130_fd_sc_hd__buf_2\n"
        incr k
    }
    append text "Xinputs rclk [join $inputs] 0 0 [join [lrange $outputs 2 end]] wer rer rclki rwlen vdd 0 control_inputs\n"

    set saved {v(rclk) v(rwlen)}
    foreach input $inputs output $outputs {
        lappend saved v($input) v($output)
    }
    append text "
.control
option klu
set filetype=ascii
save [join $saved]
tran 20p 14.5n
write registers.raw
.endc
"
    return [absolute_includes $text [file join $root bench]]
}

ngspice column [frame "model column: read current, bitline capacitance and sense trip" [column_deck] [dict create vdd $vdd]]
ngspice replica [frame "model replica: replica column, sense enable and output latches" [replica_deck] [dict create vdd $vdd]]
ngspice registers [frame "model registers: setup and hold of control's input latches" [registers_deck] [dict create vdd $vdd]]
set dc [measure {rawfile::read_last [file join $folder column_dc.raw]}]
set ramp [measure {rawfile::read_last [file join $folder column_tran.raw]}]
set tran [measure {rawfile::read_last [file join $folder replica.raw]}]
set registers [measure {rawfile::read_last [file join $folder registers.raw]}]

# sense trip, read current and bitline capacitance
set trip [measure {model::trip [vector $dc v(rbl)] [vector $dc v(so_sense_a)]}]
set current [measure {model::read_current [vector $dc v(rbl)] [vector $dc i(vcolb)] $trip $vdd}]
set capacitance [measure {model::capacitance [vector $ramp time] [vector $ramp v(rbl)] [vector $ramp i(vcola)] \
    [vector $dc v(rbl)] [vector $dc i(vcola)] $trip $vdd}]

# replica, sense enable and output latch
set times [vector $tran time]
set rwl_time [measure {model::crossing $times [vector $tran v(xdut.xarray.drwl_16_16)] $half rise}]
foreach {node level} [list xsense14.lb 0 xsense14.lf $vdd q14 $vdd xsense15.lb $vdd xsense15.lf 0 q15 0] {
    set now [measure {model::at $times [vector $tran v($node)] $rwl_time}]
    if {abs($now - $level) > $tenth} {
        fail "$node is at $now V when the replica's RWL rises, not at $level V"
    }
}
set lag [measure {model::lag $times [vector $tran i(vstack)] $rwl_time}]
set trip_time [measure {model::crossing $times [vector $tran v(drbl)] $trip fall $rwl_time}]
set done_time [measure {model::crossing $times [vector $tran v(rdone)] $half fall $rwl_time}]
set se_time [measure {model::crossing $times [vector $tran v(se)] $half rise $rwl_time}]
set one_time [measure {model::crossing $times [vector $tran v(q15)] $half rise $rwl_time}]
set zero_time [measure {model::crossing $times [vector $tran v(q14)] $half fall $rwl_time}]
foreach node {q14 q15} {
    set end [lindex [vector $tran v($node)] end]
    set level [expr {$node eq "q15" ? $vdd : 0}]
    if {abs($end - $level) > $tenth} {
        fail "$node ends at $end V, not at $level V"
    }
}

# input latches
# A capture passes when the latch output is within 10% of its rail from WLEN at 10% of VDD to the
# CLK fall, as port_timing asks of the latched WE, RE and D.
set times [vector $registers time]
set clock [vector $registers v(rclk)]
set enable [vector $registers v(rwlen)]
set windows {}
set from 0
for {set n 0} {$n < 7} {incr n} {
    set edge [measure {model::crossing $times $clock $half rise $from}]
    set open [measure {model::crossing $times $enable $tenth rise $edge}]
    set close [measure {model::crossing $times $clock $half fall $edge}]
    lappend windows [list $edge $open $close]
    set from [expr {$edge + 1e-9}]
}
lassign $windows w0 w1 w2 w3 w4 w5 w6
proc settled {times values window level} {
    global vdd tenth
    lassign $window edge open close
    set worst 0.0
    foreach t $times v $values {
        if {$t >= $open && $t <= $close} {
            set worst [expr {max($worst, abs($v - $level * $vdd))}]
        }
    }
    expr {$worst <= $tenth}
}
set offsets [dict create]
set passes [dict create]
foreach input $inputs output $outputs {
    set in [vector $registers v($input)]
    set q [vector $registers v($output)]
    if {![settled $times $q $w0 0]} {
        fail "latch $output does not hold 0 after the first clock edge"
    }
    if {![settled $times $q $w1 1] || ![settled $times $q $w2 0]} {
        fail "latch $output does not capture with 1 ns of setup"
    }
    set e3 [lindex $w3 0]
    set e4 [lindex $w4 0]
    set e5 [lindex $w5 0]
    set e6 [lindex $w6 0]
    set checks [list \
        setup_one [expr {$e3 - [measure {model::crossing $times $in $half rise [expr {[lindex $w2 0] + 1e-9}]}]}] $w3 1 \
        setup_zero [expr {$e4 - [measure {model::crossing $times $in $half fall [expr {$e3 + 1e-9}]}]}] $w4 0 \
        hold_one [expr {[measure {model::crossing $times $in $half fall [expr {$e5 - 0.5e-9}]}] - $e5}] $w5 1 \
        hold_zero [expr {[measure {model::crossing $times $in $half rise [expr {$e6 - 0.5e-9}]}] - $e6}] $w6 0]
    foreach {test offset window level} $checks {
        dict lappend offsets $test $offset
        dict lappend passes $test [settled $times $q $window $level]
    }
}
foreach test {setup_one setup_zero hold_one hold_zero} {
    set bounds($test) [measure {model::bound [dict get $offsets $test] [dict get $passes $test]}]
}
set setup [expr {max($bounds(setup_one), $bounds(setup_zero))}]
set hold [expr {max($bounds(hold_one), $bounds(hold_zero))}]

set figures [dict create \
    vdd_v $vdd \
    rbl_cap_f $capacitance \
    read_current_a $current \
    trip_v $trip \
    wordline_lag_ns [expr {$lag * 1e9}] \
    sense_ns [expr {($done_time - $trip_time) * 1e9}] \
    enable_ns [expr {($se_time - $done_time) * 1e9}] \
    latch_one_ns [expr {($one_time - $se_time) * 1e9}] \
    latch_zero_ns [expr {($zero_time - $se_time) * 1e9}] \
    setup_ns [expr {$setup * 1e9}] \
    hold_ns [expr {$hold * 1e9}]]
set replica_bitline_ns [expr {($trip_time - $rwl_time) * 1e9}]
set model_bitline_ns [expr {$lag * 1e9 + $capacitance * ($vdd - $trip) / $current * 1e9}]
set worse [expr {[dict get $figures latch_one_ns] >= [dict get $figures latch_zero_ns] ? 1 : 0}]

# read_access's circuit, read of the far-end cell, up to CLK's fall
# The circuit is taken from the deck as it stands, with its own .ic states, which are checked at
# the clock edge, and a control section of our own.

set source [slurp [file join $root bench read_access.sp]]
set split [string first "\n.control" $source]
if {$split < 0} {
    fail "bench/read_access.sp has no .control section"
}
set circuit [absolute_includes [string range $source [expr {[string first "\n" $source] + 1}] $split] [file join $root bench]]

set polarities [expr {$polarity_mode eq "both" ? {1 0} : $worse}]
foreach bit $polarities {
    set levels [measure {model::ic_levels $circuit $bit $vdd}]
    set probes {v(clk) v(q15) v(xdut.xarray.rwl_15_15)}
    foreach node [dict keys $levels] {
        lappend probes v($node)
    }
    set probes [lsort -unique $probes]
    set control "
.control
option klu
set filetype=ascii
save [join $probes]
tran 20p \$&thigh
write read_$bit.raw
.endc
"
    ngspice read_$bit [frame "model read_access: far-end cell read of a $bit" "$circuit$control" [dict create vdd $vdd bit $bit]]
    set plot [measure {rawfile::read_last [file join $folder read_$bit.raw]}]
    set t [vector $plot time]
    set q [vector $plot v(q15)]
    set clock_time [measure {model::crossing $t [vector $plot v(clk)] $half rise}]
    dict for {node level} $levels {
        set now [measure {model::at $t [vector $plot v($node)] $clock_time}]
        if {abs($now - $level) > $tenth} {
            fail "$node is at $now V at the clock edge reading a $bit, not at $level V"
        }
    }
    set wordline_time [measure {model::crossing $t [vector $plot v(xdut.xarray.rwl_15_15)] $half rise $clock_time}]
    set q_time [measure {model::crossing $t $q $half [expr {$bit ? "rise" : "fall"}] $clock_time}]
    if {![catch {model::crossing $t $q $half either [expr {$q_time + 1e-12}]}]} {
        fail "Q crosses VDD/2 more than once reading a $bit"
    }
    if {abs([lindex $q end] - $bit * $vdd) > $tenth} {
        fail "Q ends at [lindex $q end] V reading a $bit"
    }
    set transistor($bit) [expr {($q_time - $wordline_time) * 1e9}]
    set transistor_clk_to_q($bit) [expr {($q_time - $clock_time) * 1e9}]
    set clk_to_wordline($bit) [expr {($wordline_time - $clock_time) * 1e9}]
}
dict set figures clk_to_wordline_ns $clk_to_wordline($worse)

# write_flip, nominal, with its own control section and checks
set source [slurp [file join $root bench write_flip.sp]]
set body [absolute_includes [string range $source [expr {[string first "\n" $source] + 1}] end] [file join $root bench]]
set body [regsub {(?n)^\.end\s*$} $body ""]
set text [ngspice write [frame "model write_flip: far-end cell written both ways" $body [dict create vdd $vdd]]]
set written [model::figures $text]
if {![dict exists $written flip_ns]} {
    fail "write_flip printed no flip_ns"
}
dict set figures write_ns [dict get $written flip_ns]

# table, model and comparison
set names {vdd_v clk_to_wordline_ns wordline_lag_ns rbl_cap_f read_current_a trip_v sense_ns enable_ns latch_one_ns latch_zero_ns write_ns setup_ns hold_ns}
set header "Generated by scripts/model_bench.tcl under signoff sim signoff/butwing.toml model --corner $corner (make model-tables) from the extracted bitcell8t, its variants and the drawn row driver and column leaves, schematic control, bench/read_access.sp and bench/write_flip.sp; do not edit.
Block runs of the replica column, sense, output latch, a read column and control's input latches, then read_access's and write_flip's circuits.
Corner $corner at $vdd V and $env(SIGNOFF_TEMP) C. Times in ns, capacitance in F, current in A, voltage in V."
set table [file join $folder table.txt]
spit $table [measure {model::table $header $names $figures}]

set build [file join $folder access.vvp]
if {[catch {exec iverilog -g2012 -o $build [file join $root model butwing.sv] [file join $root model access_tb.sv]} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $build +butwing_table=$table} text]} {
    fail "vvp: $text"
}
spit [file join $folder model.log] $text
set simulated [model::figures $text]
foreach name {model_access_one_ns model_access_zero_ns model_write_ns model_clk_to_q_ns model_errors} {
    if {![dict exists $simulated $name]} {
        fail "the model printed no $name (see [file join $folder model.log])"
    }
}
if {[dict get $simulated model_errors] != 0} {
    fail "the model read or wrote wrongly (see [file join $folder model.log])"
}
set model(1) [dict get $simulated model_access_one_ns]
set model(0) [dict get $simulated model_access_zero_ns]
set model_worse [expr {max($model(1), $model(0))}]

set transistor_bit [lindex $polarities 0]
foreach bit $polarities {
    if {$transistor($bit) > $transistor($transistor_bit)} {
        set transistor_bit $bit
    }
}
set transistor_worse $transistor($transistor_bit)

puts [format "access_error_pct = %.3f" [model::error_pct $model_worse $transistor_worse]]
puts [format "model_access_ns = %.4f" $model_worse]
puts [format "transistor_access_ns = %.4f" $transistor_worse]
puts [format "model_write_ns = %.4f" [dict get $simulated model_write_ns]]
puts [format "transistor_write_ns = %.4f" [dict get $written flip_ns]]
puts "worse_polarity_model = $worse"
puts "worse_polarity_transistors = $transistor_bit"
foreach bit $polarities {
    puts [format "model_access_%s_ns = %.4f" [expr {$bit ? "one" : "zero"}] $model($bit)]
    puts [format "transistor_access_%s_ns = %.4f" [expr {$bit ? "one" : "zero"}] $transistor($bit)]
}
puts [format "model_clk_to_q_ns = %.4f" [dict get $simulated model_clk_to_q_ns]]
puts [format "transistor_clk_to_q_ns = %.4f" $transistor_clk_to_q($transistor_bit)]
puts [format "model_bitline_ns = %.4f" $model_bitline_ns]
puts [format "replica_bitline_ns = %.4f" $replica_bitline_ns]
puts [format "replica_tracking_pct = %.3f" [model::error_pct $replica_bitline_ns $model_bitline_ns]]
foreach name $names {
    puts "table_$name = [format %.6g [dict get $figures $name]]"
}
