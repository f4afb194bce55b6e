read_access: critical column and row through control and the decoder, read of a stored 1 and of a stored 0
.param vdd=1.8 bit=1 tripfrom=0.72 tripto=0.30
.param edge=100p tclk=1n tfall=6n
.csparam vsup={vdd} tstate={tclk} thigh={tfall} tlow={tfall+4.9n} tstop={tfall+5n}

.include ../spice/butwing.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/replica.spice
.include ../spice/column_io.spice
.include ../bench/critical_array.spice
.include ../bench/critical_states.ic

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* KLU is set on the netlist because reset brings back the netlist's options, and the default sparse
* solver spends most of each operating point clamping the .ic nodes.
.option klu

* clock and inputs: a read of row 15, whose far-end cell sits at the far end of RWL and RBL
Vclk clk_in 0 pwl(0 0 {tclk} 0 {tclk+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
Xbufclk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_4
Xbufhigh vio 0 0 vio vio tiehigh sky130_fd_sc_hd__buf_2
Xbuflow 0 0 0 vio vio tielow sky130_fd_sc_hd__buf_2
Xdut clk tielow tiehigh tiehigh tiehigh tiehigh tiehigh tielow tielow tielow tielow tielow tielow tielow tielow tielow tielow tielow tielow tielow tielow tielow tielow q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 butwing

* the read column's Q loads a kit register
Xqreg15 0 q15 0 0 vio vio qreg15 sky130_fd_sc_hd__dfxtp_1

* spare sense with RBL forced, ramped slowly in each transient for its switching threshold
Vtrip tripin 0 pwl(0 {tripfrom*vdd} {tfall+5n} {tripto*vdd})
Xtrip tripin vdd tripq 0 so_trip vdd 0 read_sense

* stored states: row 15 checkerboard around the read cell, the rest of column 15 holding ones
* (the value that leaks most), every Q preset to the inverse of what the read gives
.ic v(xdut.xarray.q_15_0)={(1-bit)*vdd} v(xdut.xarray.qb_15_0)={bit*vdd} v(xdut.xperiphery.xcolumn0.xsense.lb)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn0.xsense.lf)={bit*vdd} v(q0)={bit*vdd}
.ic v(xdut.xarray.q_15_1)={bit*vdd} v(xdut.xarray.qb_15_1)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn1.xsense.lb)={bit*vdd} v(xdut.xperiphery.xcolumn1.xsense.lf)={(1-bit)*vdd} v(q1)={(1-bit)*vdd}
.ic v(xdut.xarray.q_15_2)={(1-bit)*vdd} v(xdut.xarray.qb_15_2)={bit*vdd} v(xdut.xperiphery.xcolumn2.xsense.lb)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn2.xsense.lf)={bit*vdd} v(q2)={bit*vdd}
.ic v(xdut.xarray.q_15_3)={bit*vdd} v(xdut.xarray.qb_15_3)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn3.xsense.lb)={bit*vdd} v(xdut.xperiphery.xcolumn3.xsense.lf)={(1-bit)*vdd} v(q3)={(1-bit)*vdd}
.ic v(xdut.xarray.q_15_4)={(1-bit)*vdd} v(xdut.xarray.qb_15_4)={bit*vdd} v(xdut.xperiphery.xcolumn4.xsense.lb)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn4.xsense.lf)={bit*vdd} v(q4)={bit*vdd}
.ic v(xdut.xarray.q_15_5)={bit*vdd} v(xdut.xarray.qb_15_5)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn5.xsense.lb)={bit*vdd} v(xdut.xperiphery.xcolumn5.xsense.lf)={(1-bit)*vdd} v(q5)={(1-bit)*vdd}
.ic v(xdut.xarray.q_15_6)={(1-bit)*vdd} v(xdut.xarray.qb_15_6)={bit*vdd} v(xdut.xperiphery.xcolumn6.xsense.lb)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn6.xsense.lf)={bit*vdd} v(q6)={bit*vdd}
.ic v(xdut.xarray.q_15_7)={bit*vdd} v(xdut.xarray.qb_15_7)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn7.xsense.lb)={bit*vdd} v(xdut.xperiphery.xcolumn7.xsense.lf)={(1-bit)*vdd} v(q7)={(1-bit)*vdd}
.ic v(xdut.xarray.q_15_8)={(1-bit)*vdd} v(xdut.xarray.qb_15_8)={bit*vdd} v(xdut.xperiphery.xcolumn8.xsense.lb)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn8.xsense.lf)={bit*vdd} v(q8)={bit*vdd}
.ic v(xdut.xarray.q_15_9)={bit*vdd} v(xdut.xarray.qb_15_9)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn9.xsense.lb)={bit*vdd} v(xdut.xperiphery.xcolumn9.xsense.lf)={(1-bit)*vdd} v(q9)={(1-bit)*vdd}
.ic v(xdut.xarray.q_15_10)={(1-bit)*vdd} v(xdut.xarray.qb_15_10)={bit*vdd} v(xdut.xperiphery.xcolumn10.xsense.lb)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn10.xsense.lf)={bit*vdd} v(q10)={bit*vdd}
.ic v(xdut.xarray.q_15_11)={bit*vdd} v(xdut.xarray.qb_15_11)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn11.xsense.lb)={bit*vdd} v(xdut.xperiphery.xcolumn11.xsense.lf)={(1-bit)*vdd} v(q11)={(1-bit)*vdd}
.ic v(xdut.xarray.q_15_12)={(1-bit)*vdd} v(xdut.xarray.qb_15_12)={bit*vdd} v(xdut.xperiphery.xcolumn12.xsense.lb)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn12.xsense.lf)={bit*vdd} v(q12)={bit*vdd}
.ic v(xdut.xarray.q_15_13)={bit*vdd} v(xdut.xarray.qb_15_13)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn13.xsense.lb)={bit*vdd} v(xdut.xperiphery.xcolumn13.xsense.lf)={(1-bit)*vdd} v(q13)={(1-bit)*vdd}
.ic v(xdut.xarray.q_15_14)={(1-bit)*vdd} v(xdut.xarray.qb_15_14)={bit*vdd} v(xdut.xperiphery.xcolumn14.xsense.lb)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn14.xsense.lf)={bit*vdd} v(q14)={bit*vdd}
.ic v(xdut.xarray.q_15_15)={bit*vdd} v(xdut.xarray.qb_15_15)={(1-bit)*vdd} v(xdut.xperiphery.xcolumn15.xsense.lb)={bit*vdd} v(xdut.xperiphery.xcolumn15.xsense.lf)={(1-bit)*vdd} v(q15)={(1-bit)*vdd}
.ic v(xdut.xarray.q_0_15)={vdd} v(xdut.xarray.qb_0_15)=0
.ic v(xdut.xarray.q_1_15)={vdd} v(xdut.xarray.qb_1_15)=0
.ic v(xdut.xarray.q_2_15)={vdd} v(xdut.xarray.qb_2_15)=0
.ic v(xdut.xarray.q_3_15)={vdd} v(xdut.xarray.qb_3_15)=0
.ic v(xdut.xarray.q_4_15)={vdd} v(xdut.xarray.qb_4_15)=0
.ic v(xdut.xarray.q_5_15)={vdd} v(xdut.xarray.qb_5_15)=0
.ic v(xdut.xarray.q_6_15)={vdd} v(xdut.xarray.qb_6_15)=0
.ic v(xdut.xarray.q_7_15)={vdd} v(xdut.xarray.qb_7_15)=0
.ic v(xdut.xarray.q_8_15)={vdd} v(xdut.xarray.qb_8_15)=0
.ic v(xdut.xarray.q_9_15)={vdd} v(xdut.xarray.qb_9_15)=0
.ic v(xdut.xarray.q_10_15)={vdd} v(xdut.xarray.qb_10_15)=0
.ic v(xdut.xarray.q_11_15)={vdd} v(xdut.xarray.qb_11_15)=0
.ic v(xdut.xarray.q_12_15)={vdd} v(xdut.xarray.qb_12_15)=0
.ic v(xdut.xarray.q_13_15)={vdd} v(xdut.xarray.qb_13_15)=0
.ic v(xdut.xarray.q_14_15)={vdd} v(xdut.xarray.qb_14_15)=0

* The replica cell holds 0, as it may after power-up with no write yet. Its read stack is tied on,
* so DRBL still falls and SE still rises. This line comes after the core's state file and wins.
.ic v(xdut.xarray.q_16_16)=0 v(xdut.xarray.qb_16_16)={vdd}

.control
save v(tripin) v(so_trip) v(clk) v(q15) v(xdut.xarray.rwl_15_15) v(xdut.se) v(xdut.rbl15) v(xdut.xperiphery.xcolumn15.so) v(xdut.pchb) v(xdut.xarray.rbl_15_15) v(xdut.xperiphery.xcolumn15.xsense.lb) v(xdut.xarray.qb_15_0) v(xdut.xarray.q_15_1) v(xdut.xarray.qb_15_2) v(xdut.xarray.q_15_3) v(xdut.xarray.qb_15_4) v(xdut.xarray.q_15_5) v(xdut.xarray.qb_15_6) v(xdut.xarray.q_15_7) v(xdut.xarray.qb_15_8) v(xdut.xarray.q_15_9) v(xdut.xarray.qb_15_10) v(xdut.xarray.q_15_11) v(xdut.xarray.qb_15_12) v(xdut.xarray.q_15_13) v(xdut.xarray.qb_15_14) v(xdut.xarray.q_15_15) v(xdut.xperiphery.xcolumn15.xsense.lf) v(q15) v(xdut.xarray.q_15_0) v(xdut.xarray.qb_15_1) v(xdut.xarray.q_15_2) v(xdut.xarray.qb_15_3) v(xdut.xarray.q_15_4) v(xdut.xarray.qb_15_5) v(xdut.xarray.q_15_6) v(xdut.xarray.qb_15_7) v(xdut.xarray.q_15_8) v(xdut.xarray.qb_15_9) v(xdut.xarray.q_15_10) v(xdut.xarray.qb_15_11) v(xdut.xarray.q_15_12)
save v(xdut.xarray.qb_15_13) v(xdut.xarray.q_15_14) v(xdut.xarray.qb_15_15) v(xdut.xarray.q_0_15) v(xdut.xarray.q_1_15) v(xdut.xarray.q_2_15) v(xdut.xarray.q_3_15) v(xdut.xarray.q_4_15) v(xdut.xarray.q_5_15) v(xdut.xarray.q_6_15) v(xdut.xarray.q_7_15) v(xdut.xarray.q_8_15) v(xdut.xarray.q_9_15) v(xdut.xarray.q_10_15) v(xdut.xarray.q_11_15) v(xdut.xarray.q_12_15) v(xdut.xarray.q_13_15) v(xdut.xarray.q_14_15) v(xdut.xarray.qb_0_15) v(xdut.xarray.qb_1_15) v(xdut.xarray.qb_2_15) v(xdut.xarray.qb_3_15) v(xdut.xarray.qb_4_15) v(xdut.xarray.qb_5_15) v(xdut.xarray.qb_6_15) v(xdut.xarray.qb_7_15) v(xdut.xarray.qb_8_15) v(xdut.xarray.qb_9_15) v(xdut.xarray.qb_10_15) v(xdut.xarray.qb_11_15) v(xdut.xarray.qb_12_15) v(xdut.xarray.qb_13_15) v(xdut.xarray.qb_14_15) v(xdut.xarray.q_16_16) v(xdut.xarray.qb_16_16)
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup

* The spare sense's threshold is where its output crosses its input on a ramp from 30% to 72% of VDD, down
* while reading a 0 and up while reading a 1. The two crossings lag the ramp by the same few mV
* in opposite directions, so their mean is the DC threshold. A DC sweep of the whole bench cost
* more than both transients.
foreach bit 0 1
  alterparam bit=$bit
  if $bit = 1
    alterparam tripfrom=0.30
    alterparam tripto=0.72
  end
  reset
  tran 20p $&tstop

  * stored nodes at the clock edge, each within 10% of the rail it was set to
  let k = 0
  while time[k] lt tstate
    let k = k + 1
  end
  foreach node xdut.xarray.qb_16_16 xdut.xarray.q_0_15 xdut.xarray.q_1_15 xdut.xarray.q_2_15 xdut.xarray.q_3_15 xdut.xarray.q_4_15 xdut.xarray.q_5_15 xdut.xarray.q_6_15 xdut.xarray.q_7_15 xdut.xarray.q_8_15 xdut.xarray.q_9_15 xdut.xarray.q_10_15 xdut.xarray.q_11_15 xdut.xarray.q_12_15 xdut.xarray.q_13_15 xdut.xarray.q_14_15
    let level = v($node)[k]
    if level lt high
      echo "Error: $node is at $&level V before the read, not at VDD"
    end
  end
  foreach node xdut.xarray.q_16_16 xdut.xarray.qb_0_15 xdut.xarray.qb_1_15 xdut.xarray.qb_2_15 xdut.xarray.qb_3_15 xdut.xarray.qb_4_15 xdut.xarray.qb_5_15 xdut.xarray.qb_6_15 xdut.xarray.qb_7_15 xdut.xarray.qb_8_15 xdut.xarray.qb_9_15 xdut.xarray.qb_10_15 xdut.xarray.qb_11_15 xdut.xarray.qb_12_15 xdut.xarray.qb_13_15 xdut.xarray.qb_14_15
    let level = v($node)[k]
    if level gt low
      echo "Error: $node is at $&level V before the read, not at 0"
    end
  end
  foreach node xdut.xperiphery.xcolumn15.xsense.lb xdut.xarray.qb_15_0 xdut.xarray.q_15_1 xdut.xarray.qb_15_2 xdut.xarray.q_15_3 xdut.xarray.qb_15_4 xdut.xarray.q_15_5 xdut.xarray.qb_15_6 xdut.xarray.q_15_7 xdut.xarray.qb_15_8 xdut.xarray.q_15_9 xdut.xarray.qb_15_10 xdut.xarray.q_15_11 xdut.xarray.qb_15_12 xdut.xarray.q_15_13 xdut.xarray.qb_15_14 xdut.xarray.q_15_15
    let level = v($node)[k]
    if abs(level - $bit*vsup) gt low
      echo "Error: $node is at $&level V before reading a $bit"
    end
  end
  foreach node xdut.xperiphery.xcolumn15.xsense.lf q15 xdut.xarray.q_15_0 xdut.xarray.qb_15_1 xdut.xarray.q_15_2 xdut.xarray.qb_15_3 xdut.xarray.q_15_4 xdut.xarray.qb_15_5 xdut.xarray.q_15_6 xdut.xarray.qb_15_7 xdut.xarray.q_15_8 xdut.xarray.qb_15_9 xdut.xarray.q_15_10 xdut.xarray.qb_15_11 xdut.xarray.q_15_12 xdut.xarray.qb_15_13 xdut.xarray.q_15_14 xdut.xarray.qb_15_15
    let level = v($node)[k]
    if abs(level - (1 - $bit)*vsup) gt low
      echo "Error: $node is at $&level V before reading a $bit"
    end
  end

  * read timing, at the far-end cell and the Q pin
  meas tran tclock when v(clk)=$&half rise=1
  meas tran trwl when v(xdut.xarray.rwl_15_15)=$&half rise=1
  meas tran tse when v(xdut.se)=$&half rise=1
  meas tran tselow when v(xdut.se)=$&low rise=1
  meas tran tsehigh when v(xdut.se)=$&high rise=1
  meas tran tq when v(q15)=$&half cross=1
  meas tran qend find v(q15) at=$&tlow
  let access = (tq - trwl)*1e9
  let setoq = (tq - tse)*1e9
  let rwltose = (tse - trwl)*1e9
  let clocktoq = (tq - tclock)*1e9
  let seedge = (tsehigh - tselow)*1e9

  * Q must move once, to the stored bit
  meas tran tqlast when v(q15)=$&half cross=last
  if tqlast gt tq
    echo "Error: Q crossed VDD/2 more than once reading a $bit"
  end
  if abs(qend - $bit*vsup) gt low
    echo "Error: Q ends at $&qend V after reading a $bit"
  end

  let gap = v(so_trip) - v(tripin)
  meas tran tripnow find v(tripin) when gap=0
  if $bit = 1
    let trip = (tripnow + $trip_down)/2
    let tripratio = trip/vsup
    set trip_v = "$&trip"
    set trip_ratio = "$&tripratio"

    * sense trip, bitline fall, SE margin and precharge restore
    meas tran trbl when v(xdut.rbl15)=$trip_v fall=1
    meas tran tsettle when v(xdut.xperiphery.xcolumn15.so)=$&high rise=1
    meas tran tpchb when v(xdut.pchb)=$&half fall=1
    meas tran trestore when v(xdut.xarray.rbl_15_15)=$&high rise=1
    let rblfall = (trbl - trwl)*1e9
    let margin = (tse - tsettle)*1e9
    let restore = (trestore - tpchb)*1e9
    if margin le 0
      echo "Error: SE rose $&margin ns before the sense output settled"
    end

    * read waveform for the datasheet's plot
    let rwl = v(xdut.xarray.rwl_15_15)
    let rbl = v(xdut.rbl15)
    let se = v(xdut.se)
    let q = v(q15)
    set filetype=ascii
    write read_one.raw rwl rbl se q
    set access_one = "$&access"
    set se_to_q_one = "$&setoq"
    set clock_to_q_one = "$&clocktoq"
    set se_edge_one = "$&seedge"
    set rwl_to_se = "$&rwltose"
    set rbl_fall = "$&rblfall"
    set se_margin = "$&margin"
    set restore_ns = "$&restore"
  else
    * keeper against the leaking column while CLK is high
    meas tran rblmin min v(xdut.xarray.rbl_15_15) from=$&tstate to=$&thigh
    let droop = (vsup - rblmin)*1e3
    set trip_down = "$&tripnow"
    set access_zero = "$&access"
    set se_to_q_zero = "$&setoq"
    set clock_to_q_zero = "$&clocktoq"
    set se_edge_zero = "$&seedge"
    set droop_mv = "$&droop"
  end
end

let worst = $access_one
if $access_zero gt $access_one
  let worst = $access_zero
end
let setoq = $se_to_q_one
if $se_to_q_zero gt $se_to_q_one
  let setoq = $se_to_q_zero
end
let clocktoq = $clock_to_q_one
if $clock_to_q_zero gt $clock_to_q_one
  let clocktoq = $clock_to_q_zero
end
let seedge = $se_edge_one
if $se_edge_zero gt $se_edge_one
  let seedge = $se_edge_zero
end
echo "access_ns = $&worst"
echo "access_one_ns = $access_one"
echo "access_zero_ns = $access_zero"
echo "clk_to_q_ns = $&clocktoq"
echo "rbl_fall_ns = $rbl_fall"
echo "trip_v = $trip_v"
echo "trip_ratio = $trip_ratio"
echo "rwl_to_se_ns = $rwl_to_se"
echo "se_to_q_ns = $&setoq"
echo "se_margin_ns = $se_margin"
echo "se_edge_ns = $&seedge"
echo "rbl_restore_ns = $restore_ns"
echo "rbl_droop_mv = $droop_mv"
.endc
.end
