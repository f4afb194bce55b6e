#!/usr/bin/env tclsh
# Writes bench/write_flip.sp and tests/cases/write_flip_stuck.sp, the same deck with the timed cell's
# write wordline tied low, which must fail.

set root [file dirname [file dirname [file normalize [info script]]]]

# checks and measures, the same in both decks
set control {
.control
save v(vdd) v(wen) v(wden) v(wwl15) v(wbl15_15) v(wblb15_15)
+ v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7)
+ v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)
+ v(qc0) v(qbc0) v(qc1) v(qbc1) v(qc2) v(qbc2) v(qc3) v(qbc3) v(qc4) v(qbc4) v(qc5) v(qbc5) v(qc6) v(qbc6) v(qc7) v(qbc7)
+ v(qc8) v(qbc8) v(qc9) v(qbc9) v(qc10) v(qbc10) v(qc11) v(qbc11) v(qc12) v(qbc12) v(qc13) v(qbc13) v(qc14) v(qbc14)
tran 30p 6.8n

let supply = v(vdd)[0]
let half = 0.5*supply
let tenth = 0.1*supply
let failures = 0

* stored states
* Each reading starts at mid-rail, so a measure that finds nothing reads as an unset cell.
compose rowbit values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose colbit values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
foreach when 0.7n 3.3n 4.1n 6.8n
  let written = 0
  if ($when = 3.3n) | ($when = 4.1n)
    let written = 1
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qnow = half
    let qbnow = half
    meas tran qnow find v(q$c) at=$when
    meas tran qbnow find v(qb$c) at=$when
    let bit = abs(rowbit[$c] - written)
    if (abs(qnow - bit*supply) > tenth) | (abs(qbnow - (1 - bit)*supply) > tenth)
      echo "Error: row cell $c does not hold $&bit at $when"
      let failures = failures + 1
    end
  end
end
foreach when 0.7n 3.3n 6.8n
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let qnow = half
    let qbnow = half
    meas tran qnow find v(qc$r) at=$when
    meas tran qbnow find v(qbc$r) at=$when
    let bit = colbit[$r]
    if (abs(qnow - bit*supply) > tenth) | (abs(qbnow - (1 - bit)*supply) > tenth)
      echo "Error: column cell $r does not hold $&bit at $when"
      let failures = failures + 1
    end
  end
end

* flip of the far-end cell, one write each way
foreach n 1 2
  let wwl_on = -1
  let wwl_start = -1
  let wwl_off = -1
  let cross_at = -1
  meas tran wwl_on when v(wwl15)=$&half rise=$n
  meas tran wwl_start when v(wwl15)=$&tenth rise=$n
  meas tran wwl_off when v(wwl15)=$&half fall=$n
  if (wwl_on < 0) | (wwl_start < 0) | (wwl_off < 0)
    echo "Error: write wordline pulse $n not found"
    let failures = failures + 1
  else
    meas tran cross_at when v(q15)=v(qb15) cross=1 td=$&wwl_start
    if (cross_at < 0) | (cross_at > wwl_off)
      echo "Error: far-end cell did not flip while write wordline pulse $n was high"
      let failures = failures + 1
    else
      let flip$n = (cross_at - wwl_on)*1e9
    end
  end
end

* wordline and write driver delays
let wen_on = -1
let wen_off = -1
let wl_on = -1
let wl_low = -1
let wden_on = -1
let wden_off = -1
let wden_second = -1
let wblb_low = -1
let wbl_low = -1
let wblb_back = -1
let wwl_at_release = supply
meas tran wen_on when v(wen)=$&half rise=1
meas tran wen_off when v(wen)=$&half fall=1
meas tran wl_on when v(wwl15)=$&half rise=1
meas tran wl_low when v(wwl15)=$&tenth fall=1
meas tran wden_on when v(wden)=$&half rise=1
meas tran wden_off when v(wden)=$&half fall=1
meas tran wden_second when v(wden)=$&half rise=2
meas tran wblb_low when v(wblb15_15)=$&half fall=1
meas tran wbl_low when v(wbl15_15)=$&half fall=1
let ninety = 0.9*supply
meas tran wblb_back when v(wblb15_15)=$&ninety rise=1
meas tran wwl_at_release find v(wwl15) when v(wden)=$&half fall=1
if (wen_on < 0) | (wen_off < 0) | (wl_on < 0) | (wl_low < 0) | (wden_on < 0) | (wden_off < 0) | (wden_second < 0) | (wblb_low < 0) | (wbl_low < 0) | (wblb_back < 0)
  echo "Error: a wordline or bitline edge is missing"
  let failures = failures + 1
end
if wwl_at_release > tenth
  echo "Error: write bitlines released before the wordline was off"
  let failures = failures + 1
end

* figures
if failures = 0
  let flip_q1 = flip1
  let flip_q0 = flip2
  let flip_worst = flip1
  if flip2 > flip1
    let flip_worst = flip2
  end
  let wwl_rise = (wl_on - wen_on)*1e9
  let wwl_off_time = (wl_low - wen_off)*1e9
  let wdrv_first = (wblb_low - wden_on)*1e9
  let wdrv_second = (wbl_low - wden_second)*1e9
  let wdrv = wdrv_first
  if wdrv_second > wdrv_first
    let wdrv = wdrv_second
  end
  let wbl_restore = (wblb_back - wden_off)*1e9
  echo "flip_q1_ns = $&flip_q1"
  echo "flip_q0_ns = $&flip_q0"
  echo "wwl_rise_ns = $&wwl_rise"
  echo "wwl_off_ns = $&wwl_off_time"
  echo "wdrv_ns = $&wdrv"
  echo "wbl_restore_ns = $&wbl_restore"
  echo "flip_ns = $&flip_worst"
else
  echo "Error: write_flip failed $&failures checks, no figures printed"
end
rusage
.endc
.end
}

proc put {s} {lappend ::out $s}

proc deck {stuck path} {
    global root control
    set ::out {}

    if {$stuck} {
        put "write_flip_stuck: write_flip with the far-end cell's pass gates held off, which must fail"
    } else {
        put "write_flip: far-end cell of the written row, written to the inverse and back"
    }
    put "* Generated by scripts/write_flip_bench.tcl; do not edit."
    put ".param vdd=1.8"
    put ""
    put "* KLU, because the default sparse solver spends most of the operating point clamping the .ic nodes."
    put ".option klu"
    put ""
    put "* supplies"
    put "Vdd vdd 0 {vdd}"
    put "Vio vio 0 {vdd}"
    put ""
    put "* stimuli through kit buffers"
    put "* The row is a checkerboard, so even columns hold 1 and odd columns 0 before the first write."
    put "Vdeven deven_in 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 3.5n 0 3.6n {vdd})"
    put "Vdodd dodd_in 0 pwl(0 0 0.1n 0 0.2n {vdd} 3.5n {vdd} 3.6n 0)"
    put "Vwden wden_in 0 pwl(0 0 0.3n 0 0.4n {vdd} 3.0n {vdd} 3.1n 0 3.7n 0 3.8n {vdd} 6.4n {vdd} 6.5n 0)"
    put "Vwen wen_in 0 pwl(0 0 0.8n 0 0.9n {vdd} 2.0n {vdd} 2.1n 0 4.2n 0 4.3n {vdd} 5.4n {vdd} 5.5n 0)"
    put "Xbwden wden_in 0 0 vio vio wden sky130_fd_sc_hd__buf_8"
    put "Xbwen wen_in 0 0 vio vio wen sky130_fd_sc_hd__buf_2"
    put "* One buffer drives the data of every even column and one every odd column. D settles well"
    put "* before WDEN, so sharing it moves no figure and saves 76 kit transistors a run."
    put "Xbdeven deven_in 0 0 vio vio deven sky130_fd_sc_hd__buf_4"
    put "Xbdodd dodd_in 0 0 vio vio dodd sky130_fd_sc_hd__buf_4"
    put ""
    put "* wordline driver at the near end of the row, row selected"
    put "Xwl vdd vdd wen 0 wwl_near rwl_near vdd 0 0 0 vdd 0 0 0 vdd 0 wl_driver"
    put ""
    put "* write drivers at the near end of every column"
    for {set c 0} {$c < 16} {incr c} {
        put "Xwd$c [expr {$c % 2 ? "dodd" : "deven"}] wden wbl${c}_n wblb${c}_n vdd vdd 0 write_driver"
    }
    put ""
    put "* row wire, one resistor per cell"
    put "* The extracted cells carry their own wiring capacitance but no resistance."
    set prev wwl_near
    for {set c 0} {$c < 16} {incr c} {
        put "Rwwl$c $prev wwl$c 3"
        set prev wwl$c
    }
    put ""
    put "* bitline wires, one resistor per cell, with the written row at the far end"
    put "* Only the far column carries the 15 other cells of its column. Elsewhere a missing cell leaves"
    put "* its extracted line wiring and its pass gate's drain."
    for {set c 0} {$c < 16} {incr c} {
        foreach side {wbl wblb} farads {1.0f 0.91f} {
            set prev ${side}${c}_n
            for {set r 0} {$r < 16} {incr r} {
                put "R${side}${c}_$r $prev ${side}${c}_$r 2"
                if {$c < 15 && $r < 15} {
                    put "C${side}${c}_$r ${side}${c}_$r 0 $farads"
                }
                set prev ${side}${c}_$r
            }
        }
    }
    put ""
    put "* written row"
    for {set c 0} {$c < 16} {incr c} {
        set wl wwl$c
        if {$stuck && $c == 15} {set wl 0}
        put "Xrow$c $wl 0 wbl${c}_15 wblb${c}_15 vdd q$c qb$c vdd 0 bitcell8t"
    }
    put ""
    put "* rest of the far column, wordlines off"
    for {set r 0} {$r < 15} {incr r} {
        put "Xcol$r 0 0 wbl15_$r wblb15_$r vdd qc$r qbc$r vdd 0 bitcell8t"
    }
    put ""
    put "* checkerboard"
    set ic {}
    for {set c 0} {$c < 16} {incr c} {
        set bit [expr {(15 + $c) % 2}]
        lappend ic "v(q$c)=[expr {$bit ? "{vdd}" : 0}] v(qb$c)=[expr {$bit ? 0 : "{vdd}"}]"
    }
    for {set r 0} {$r < 15} {incr r} {
        set bit [expr {($r + 15) % 2}]
        lappend ic "v(qc$r)=[expr {$bit ? "{vdd}" : 0}] v(qbc$r)=[expr {$bit ? 0 : "{vdd}"}]"
    }
    put ".ic [lindex $ic 0]"
    foreach x [lrange $ic 1 end] {put "+ $x"}
    put ""
    set channel [open [file join $root $path] w]
    puts $channel [join $::out \n]
    puts -nonewline $channel $control
    close $channel
}

deck 0 bench/write_flip.sp
deck 1 tests/cases/write_flip_stuck.sp
