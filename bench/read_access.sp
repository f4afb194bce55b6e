read_access: critical column and row, read of a stored 1 and of a stored 0
.param vdd=1.8 bit=1
.param edge=100p tclk=1n twlen=1.5n tfall=6n tprecharge=6.5n
.csparam vsup={vdd} tstate={twlen-100p} thigh={tfall} tlow={tfall+4.9n} tstop={tfall+5n}

.include ../spice/replica.spice

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* clock, read enable and precharge
* PCHB falls half a nanosecond after CLK, once RWL is off.
Vclk clk_in 0 pwl(0 0 {tclk} 0 {tclk+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
Vren ren_in 0 pwl(0 0 {twlen} 0 {twlen+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
Vpchb pchb_in 0 pwl(0 0 {tclk} 0 {tclk+edge} {vdd} {tprecharge} {vdd} {tprecharge+edge} 0)
Xbufclk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Xbufren ren_in 0 0 vio vio ren sky130_fd_sc_hd__buf_2
Xbufpchb pchb_in 0 0 vio vio pchb sky130_fd_sc_hd__buf_2

* row driver and RWL wire
Xdriver vdd vdd 0 ren wwl rwl0 vdd 0 wl_driver
Rrwl1 rwl0 rwl1 3
Crwl1 rwl1 0 0.45f
Rrwl2 rwl1 rwl2 3
Crwl2 rwl2 0 0.45f
Rrwl3 rwl2 rwl3 3
Crwl3 rwl3 0 0.45f
Rrwl4 rwl3 rwl4 3
Crwl4 rwl4 0 0.45f
Rrwl5 rwl4 rwl5 3
Crwl5 rwl5 0 0.45f
Rrwl6 rwl5 rwl6 3
Crwl6 rwl6 0 0.45f
Rrwl7 rwl6 rwl7 3
Crwl7 rwl7 0 0.45f
Rrwl8 rwl7 rwl8 3
Crwl8 rwl8 0 0.45f
Rrwl9 rwl8 rwl9 3
Crwl9 rwl9 0 0.45f
Rrwl10 rwl9 rwl10 3
Crwl10 rwl10 0 0.45f
Rrwl11 rwl10 rwl11 3
Crwl11 rwl11 0 0.45f
Rrwl12 rwl11 rwl12 3
Crwl12 rwl12 0 0.45f
Rrwl13 rwl12 rwl13 3
Crwl13 rwl13 0 0.45f
Rrwl14 rwl13 rwl14 3
Crwl14 rwl14 0 0.45f
Rrwl15 rwl14 rwl15 3
Crwl15 rwl15 0 0.45f
Rrwl16 rwl15 rwl16 3
Crwl16 rwl16 0 0.45f

* row, checkerboard around the read cell
Xrow1 0 rwl1 vdd vdd vdd rowq1 rowqb1 vdd 0 bitcell8t
Xrow2 0 rwl2 vdd vdd vdd rowq2 rowqb2 vdd 0 bitcell8t
Xrow3 0 rwl3 vdd vdd vdd rowq3 rowqb3 vdd 0 bitcell8t
Xrow4 0 rwl4 vdd vdd vdd rowq4 rowqb4 vdd 0 bitcell8t
Xrow5 0 rwl5 vdd vdd vdd rowq5 rowqb5 vdd 0 bitcell8t
Xrow6 0 rwl6 vdd vdd vdd rowq6 rowqb6 vdd 0 bitcell8t
Xrow7 0 rwl7 vdd vdd vdd rowq7 rowqb7 vdd 0 bitcell8t
Xrow8 0 rwl8 vdd vdd vdd rowq8 rowqb8 vdd 0 bitcell8t
Xrow9 0 rwl9 vdd vdd vdd rowq9 rowqb9 vdd 0 bitcell8t
Xrow10 0 rwl10 vdd vdd vdd rowq10 rowqb10 vdd 0 bitcell8t
Xrow11 0 rwl11 vdd vdd vdd rowq11 rowqb11 vdd 0 bitcell8t
Xrow12 0 rwl12 vdd vdd vdd rowq12 rowqb12 vdd 0 bitcell8t
Xrow13 0 rwl13 vdd vdd vdd rowq13 rowqb13 vdd 0 bitcell8t
Xrow14 0 rwl14 vdd vdd vdd rowq14 rowqb14 vdd 0 bitcell8t
Xrow15 0 rwl15 vdd vdd vdd rowq15 rowqb15 vdd 0 bitcell8t

* read cell, at the far end of RWL and of RBL
Xread 0 rwl16 vdd vdd rbl16 cellq cellqb vdd 0 bitcell8t

* column, other cells storing 1 with RWL low
Xcolumn1 0 0 vdd vdd rbl1 colq1 colqb1 vdd 0 bitcell8t
Xcolumn2 0 0 vdd vdd rbl2 colq2 colqb2 vdd 0 bitcell8t
Xcolumn3 0 0 vdd vdd rbl3 colq3 colqb3 vdd 0 bitcell8t
Xcolumn4 0 0 vdd vdd rbl4 colq4 colqb4 vdd 0 bitcell8t
Xcolumn5 0 0 vdd vdd rbl5 colq5 colqb5 vdd 0 bitcell8t
Xcolumn6 0 0 vdd vdd rbl6 colq6 colqb6 vdd 0 bitcell8t
Xcolumn7 0 0 vdd vdd rbl7 colq7 colqb7 vdd 0 bitcell8t
Xcolumn8 0 0 vdd vdd rbl8 colq8 colqb8 vdd 0 bitcell8t
Xcolumn9 0 0 vdd vdd rbl9 colq9 colqb9 vdd 0 bitcell8t
Xcolumn10 0 0 vdd vdd rbl10 colq10 colqb10 vdd 0 bitcell8t
Xcolumn11 0 0 vdd vdd rbl11 colq11 colqb11 vdd 0 bitcell8t
Xcolumn12 0 0 vdd vdd rbl12 colq12 colqb12 vdd 0 bitcell8t
Xcolumn13 0 0 vdd vdd rbl13 colq13 colqb13 vdd 0 bitcell8t
Xcolumn14 0 0 vdd vdd rbl14 colq14 colqb14 vdd 0 bitcell8t
Xcolumn15 0 0 vdd vdd rbl15 colq15 colqb15 vdd 0 bitcell8t

* RBL wire
Rrbl1 rbl0 rbl1 2
Crbl1 rbl1 0 0.3f
Rrbl2 rbl1 rbl2 2
Crbl2 rbl2 0 0.3f
Rrbl3 rbl2 rbl3 2
Crbl3 rbl3 0 0.3f
Rrbl4 rbl3 rbl4 2
Crbl4 rbl4 0 0.3f
Rrbl5 rbl4 rbl5 2
Crbl5 rbl5 0 0.3f
Rrbl6 rbl5 rbl6 2
Crbl6 rbl6 0 0.3f
Rrbl7 rbl6 rbl7 2
Crbl7 rbl7 0 0.3f
Rrbl8 rbl7 rbl8 2
Crbl8 rbl8 0 0.3f
Rrbl9 rbl8 rbl9 2
Crbl9 rbl9 0 0.3f
Rrbl10 rbl9 rbl10 2
Crbl10 rbl10 0 0.3f
Rrbl11 rbl10 rbl11 2
Crbl11 rbl11 0 0.3f
Rrbl12 rbl11 rbl12 2
Crbl12 rbl12 0 0.3f
Rrbl13 rbl12 rbl13 2
Crbl13 rbl13 0 0.3f
Rrbl14 rbl13 rbl14 2
Crbl14 rbl14 0 0.3f
Rrbl15 rbl14 rbl15 2
Crbl15 rbl15 0 0.3f
Rrbl16 rbl15 rbl16 2
Crbl16 rbl16 0 0.3f

* precharge, sense and the register that takes Q
Xprecharge pchb rbl0 vdd rbl_precharge
Xsense rbl0 se16 q vdd 0 read_sense
Xregister 0 q 0 0 vio vio qreg sky130_fd_sc_hd__dfxtp_1

* replica and SE wire, with the latches of the other 15 columns
Xreplica ren pchb clk se0 vdd 0 replica
Rse1 se0 se1 3
Cse1 se1 0 0.45f
Rse2 se1 se2 3
Cse2 se2 0 0.45f
Rse3 se2 se3 3
Cse3 se3 0 0.45f
Rse4 se3 se4 3
Cse4 se4 0 0.45f
Rse5 se4 se5 3
Cse5 se5 0 0.45f
Rse6 se5 se6 3
Cse6 se6 0 0.45f
Rse7 se6 se7 3
Cse7 se7 0 0.45f
Rse8 se7 se8 3
Cse8 se8 0 0.45f
Rse9 se8 se9 3
Cse9 se9 0 0.45f
Rse10 se9 se10 3
Cse10 se10 0 0.45f
Rse11 se10 se11 3
Cse11 se11 0 0.45f
Rse12 se11 se12 3
Cse12 se12 0 0.45f
Rse13 se12 se13 3
Cse13 se13 0 0.45f
Rse14 se13 se14 3
Cse14 se14 0 0.45f
Rse15 se14 se15 3
Cse15 se15 0 0.45f
Rse16 se15 se16 3
Cse16 se16 0 0.45f
Xload1 vdd se1 loadq1 vdd 0 read_sense
Xload2 vdd se2 loadq2 vdd 0 read_sense
Xload3 vdd se3 loadq3 vdd 0 read_sense
Xload4 vdd se4 loadq4 vdd 0 read_sense
Xload5 vdd se5 loadq5 vdd 0 read_sense
Xload6 vdd se6 loadq6 vdd 0 read_sense
Xload7 vdd se7 loadq7 vdd 0 read_sense
Xload8 vdd se8 loadq8 vdd 0 read_sense
Xload9 vdd se9 loadq9 vdd 0 read_sense
Xload10 vdd se10 loadq10 vdd 0 read_sense
Xload11 vdd se11 loadq11 vdd 0 read_sense
Xload12 vdd se12 loadq12 vdd 0 read_sense
Xload13 vdd se13 loadq13 vdd 0 read_sense
Xload14 vdd se14 loadq14 vdd 0 read_sense
Xload15 vdd se15 loadq15 vdd 0 read_sense

* spare sense with RBL forced, swept in DC for its switching threshold
Vtrip tripin 0 {vdd}
Xtrip tripin vdd tripq vdd 0 read_sense

* stored states, with Q preset to the inverse of the read bit
.ic v(cellq)={bit*vdd} v(cellqb)={(1-bit)*vdd}
.ic v(xsense.lb)={bit*vdd} v(xsense.lf)={(1-bit)*vdd} v(q)={(1-bit)*vdd}
.ic v(colq1)={vdd} v(colqb1)=0 v(colq2)={vdd} v(colqb2)=0 v(colq3)={vdd} v(colqb3)=0
.ic v(colq4)={vdd} v(colqb4)=0 v(colq5)={vdd} v(colqb5)=0 v(colq6)={vdd} v(colqb6)=0
.ic v(colq7)={vdd} v(colqb7)=0 v(colq8)={vdd} v(colqb8)=0 v(colq9)={vdd} v(colqb9)=0
.ic v(colq10)={vdd} v(colqb10)=0 v(colq11)={vdd} v(colqb11)=0 v(colq12)={vdd} v(colqb12)=0
.ic v(colq13)={vdd} v(colqb13)=0 v(colq14)={vdd} v(colqb14)=0 v(colq15)={vdd} v(colqb15)=0
.ic v(rowq1)={(1-bit)*vdd} v(rowqb1)={bit*vdd} v(rowq2)={bit*vdd} v(rowqb2)={(1-bit)*vdd}
.ic v(rowq3)={(1-bit)*vdd} v(rowqb3)={bit*vdd} v(rowq4)={bit*vdd} v(rowqb4)={(1-bit)*vdd}
.ic v(rowq5)={(1-bit)*vdd} v(rowqb5)={bit*vdd} v(rowq6)={bit*vdd} v(rowqb6)={(1-bit)*vdd}
.ic v(rowq7)={(1-bit)*vdd} v(rowqb7)={bit*vdd} v(rowq8)={bit*vdd} v(rowqb8)={(1-bit)*vdd}
.ic v(rowq9)={(1-bit)*vdd} v(rowqb9)={bit*vdd} v(rowq10)={bit*vdd} v(rowqb10)={(1-bit)*vdd}
.ic v(rowq11)={(1-bit)*vdd} v(rowqb11)={bit*vdd} v(rowq12)={bit*vdd} v(rowqb12)={(1-bit)*vdd}
.ic v(rowq13)={(1-bit)*vdd} v(rowqb13)={bit*vdd} v(rowq14)={bit*vdd} v(rowqb14)={(1-bit)*vdd}
.ic v(rowq15)={(1-bit)*vdd} v(rowqb15)={bit*vdd}
.ic v(xload1.lb)={vdd} v(xload1.lf)=0 v(xload2.lb)={vdd} v(xload2.lf)=0 v(xload3.lb)={vdd} v(xload3.lf)=0
.ic v(xload4.lb)={vdd} v(xload4.lf)=0 v(xload5.lb)={vdd} v(xload5.lf)=0 v(xload6.lb)={vdd} v(xload6.lf)=0
.ic v(xload7.lb)={vdd} v(xload7.lf)=0 v(xload8.lb)={vdd} v(xload8.lf)=0 v(xload9.lb)={vdd} v(xload9.lf)=0
.ic v(xload10.lb)={vdd} v(xload10.lf)=0 v(xload11.lb)={vdd} v(xload11.lf)=0 v(xload12.lb)={vdd} v(xload12.lf)=0
.ic v(xload13.lb)={vdd} v(xload13.lf)=0 v(xload14.lb)={vdd} v(xload14.lf)=0 v(xload15.lb)={vdd} v(xload15.lf)=0

.control
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup

dc Vtrip 0.4 1.4 10m
let gap = v(xtrip.so) - v(tripin)
meas dc trip when gap=0
let tripratio = trip/vsup
set trip_v = "$&trip"
set trip_ratio = "$&tripratio"

foreach bit 1 0
  alterparam bit=$bit
  reset
  tran 5p $&tstop

  * stored nodes just before RWL rises, each within 10% of the rail it was set to
  let k = 0
  while time[k] < tstate
    let k = k + 1
  end
  foreach node colq1 colq2 colq3 colq4 colq5 colq6 colq7 colq8 colq9 colq10 colq11 colq12 colq13 colq14 colq15
    let level = v($node)[k]
    if level < high
      echo "Error: $node is at $&level V before the read, not at VDD"
    end
  end
  foreach node colqb1 colqb2 colqb3 colqb4 colqb5 colqb6 colqb7 colqb8 colqb9 colqb10 colqb11 colqb12 colqb13 colqb14 colqb15
    let level = v($node)[k]
    if level > low
      echo "Error: $node is at $&level V before the read, not at 0"
    end
  end
  foreach node cellq xsense.lb rowqb1 rowq2 rowqb3 rowq4 rowqb5 rowq6 rowqb7 rowq8 rowqb9 rowq10 rowqb11 rowq12 rowqb13 rowq14 rowqb15
    let level = v($node)[k]
    if abs(level - $bit*vsup) > low
      echo "Error: $node is at $&level V before reading a $bit"
    end
  end
  foreach node cellqb xsense.lf q rowq1 rowqb2 rowq3 rowqb4 rowq5 rowqb6 rowq7 rowqb8 rowq9 rowqb10 rowq11 rowqb12 rowq13 rowqb14 rowq15
    let level = v($node)[k]
    if abs(level - (1 - $bit)*vsup) > low
      echo "Error: $node is at $&level V before reading a $bit"
    end
  end

  * read timing
  meas tran trwl when v(rwl16)=$&half rise=1
  meas tran tse when v(se16)=$&half rise=1
  meas tran tq when v(q)=$&half cross=1
  meas tran qend find v(q) at=$&tlow
  let access = (tq - trwl)*1e9
  let setoq = (tq - tse)*1e9
  let rwltose = (tse - trwl)*1e9

  * Q must move once, to the stored bit
  meas tran tqlast when v(q)=$&half cross=last
  if tqlast > tq
    echo "Error: Q crossed VDD/2 more than once reading a $bit"
  end
  if abs(qend - $bit*vsup) > low
    echo "Error: Q ends at $&qend V after reading a $bit"
  end

  if $bit = 1
    * sense trip, bitline fall, SE margin and precharge restore
    meas tran trbl when v(rbl0)=$trip_v fall=1
    meas tran tsettle when v(xsense.so)=$&high rise=1
    meas tran tpchb when v(pchb)=$&half fall=1
    meas tran trestore when v(rbl16)=$&high rise=1
    let rblfall = (trbl - trwl)*1e9
    let margin = (tse - tsettle)*1e9
    let restore = (trestore - tpchb)*1e9
    if margin <= 0
      echo "Error: SE rose $&margin ns before the sense output settled"
    end
    set access_one = "$&access"
    set se_to_q_one = "$&setoq"
    set rwl_to_se = "$&rwltose"
    set rbl_fall = "$&rblfall"
    set se_margin = "$&margin"
    set restore_ns = "$&restore"
  else
    * keeper against the leaking column while CLK is high
    meas tran rblmin min v(rbl16) from=$&tstate to=$&thigh
    let droop = (vsup - rblmin)*1e3
    set access_zero = "$&access"
    set se_to_q_zero = "$&setoq"
    set droop_mv = "$&droop"
  end
end

let worst = $access_one
if $access_zero > $access_one
  let worst = $access_zero
end
let setoq = $se_to_q_one
if $se_to_q_zero > $se_to_q_one
  let setoq = $se_to_q_zero
end
echo "access_ns = $&worst"
echo "access_one_ns = $access_one"
echo "access_zero_ns = $access_zero"
echo "rbl_fall_ns = $rbl_fall"
echo "trip_v = $trip_v"
echo "trip_ratio = $trip_ratio"
echo "rwl_to_se_ns = $rwl_to_se"
echo "se_to_q_ns = $&setoq"
echo "se_margin_ns = $se_margin"
echo "rbl_restore_ns = $restore_ns"
echo "rbl_droop_mv = $droop_mv"
.endc
.end
