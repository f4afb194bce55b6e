control: a write of row 15, a read right after it, an idle cycle and a read of row 0 through control, decoder and the row and column loads
.param vdd=1.8
.include ../spice/butwing.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/replica.spice
.include ../spice/column_io.spice
.include ../bench/critical_array.spice
.include ../bench/critical_states.ic

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* clock
* A short first pulse loads the registers with an idle cycle at address 0. Then a write of row 15
* at 5 ns, a read of it at 15 ns, an idle cycle at 25 ns and a read of row 0 at 35 ns. Every
* address bit rises into the write of row 15 and falls into the read of row 0, which races the
* registered address against WLEN both ways. The read of row 0 comes last, so that every sense
* latch still holds the inverse of the word when row 15 is read.
Vclk clk_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0)
Xclk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_4

* inputs, changed in the middle of each low phase
Vwe we_in 0 pwl(0 0 3.5n 0 3.6n {vdd} 12.5n {vdd} 12.6n 0)
Vre re_in 0 pwl(0 0 12.5n 0 12.6n {vdd} 22.5n {vdd} 22.6n 0 32.5n 0 32.6n {vdd})
Va a_in 0 pwl(0 0 3.5n 0 3.6n {vdd} 32.5n {vdd} 32.6n 0)
Vd d_in 0 pwl(0 0 3.5n 0 3.6n {vdd} 12.5n {vdd} 12.6n 0 22.5n 0 22.6n {vdd})
Vdb db_in 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0 12.5n 0 12.6n {vdd} 22.5n {vdd} 22.6n 0)
Xbuf_we we_in 0 0 vio vio we sky130_fd_sc_hd__buf_2
Xbuf_re re_in 0 0 vio vio re sky130_fd_sc_hd__buf_2
Xbuf_a a_in 0 0 vio vio a sky130_fd_sc_hd__buf_2
Xbuf_d d_in 0 0 vio vio d sky130_fd_sc_hd__buf_2
Xbuf_db db_in 0 0 vio vio db sky130_fd_sc_hd__buf_2

Xdut clk we re a a a a db d db d db d db d db d db d db d db d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 butwing

* each Q loads a kit register
Xqreg0 0 q0 0 0 vio vio qreg0 sky130_fd_sc_hd__dfxtp_1
Xqreg1 0 q1 0 0 vio vio qreg1 sky130_fd_sc_hd__dfxtp_1
Xqreg2 0 q2 0 0 vio vio qreg2 sky130_fd_sc_hd__dfxtp_1
Xqreg3 0 q3 0 0 vio vio qreg3 sky130_fd_sc_hd__dfxtp_1
Xqreg4 0 q4 0 0 vio vio qreg4 sky130_fd_sc_hd__dfxtp_1
Xqreg5 0 q5 0 0 vio vio qreg5 sky130_fd_sc_hd__dfxtp_1
Xqreg6 0 q6 0 0 vio vio qreg6 sky130_fd_sc_hd__dfxtp_1
Xqreg7 0 q7 0 0 vio vio qreg7 sky130_fd_sc_hd__dfxtp_1
Xqreg8 0 q8 0 0 vio vio qreg8 sky130_fd_sc_hd__dfxtp_1
Xqreg9 0 q9 0 0 vio vio qreg9 sky130_fd_sc_hd__dfxtp_1
Xqreg10 0 q10 0 0 vio vio qreg10 sky130_fd_sc_hd__dfxtp_1
Xqreg11 0 q11 0 0 vio vio qreg11 sky130_fd_sc_hd__dfxtp_1
Xqreg12 0 q12 0 0 vio vio qreg12 sky130_fd_sc_hd__dfxtp_1
Xqreg13 0 q13 0 0 vio vio qreg13 sky130_fd_sc_hd__dfxtp_1
Xqreg14 0 q14 0 0 vio vio qreg14 sky130_fd_sc_hd__dfxtp_1
Xqreg15 0 q15 0 0 vio vio qreg15 sky130_fd_sc_hd__dfxtp_1

* stored states: row 15 holds the inverse of the word written, column 15 holds ones,
* and every sense latch shows that inverse
.ic v(xdut.xarray.q_15_0)={vdd} v(xdut.xarray.qb_15_0)=0 v(xdut.xcolumn0.xsense.lb)=0 v(xdut.xcolumn0.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_1)=0 v(xdut.xarray.qb_15_1)={vdd} v(xdut.xcolumn1.xsense.lb)={vdd} v(xdut.xcolumn1.xsense.lf)=0
.ic v(xdut.xarray.q_15_2)={vdd} v(xdut.xarray.qb_15_2)=0 v(xdut.xcolumn2.xsense.lb)=0 v(xdut.xcolumn2.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_3)=0 v(xdut.xarray.qb_15_3)={vdd} v(xdut.xcolumn3.xsense.lb)={vdd} v(xdut.xcolumn3.xsense.lf)=0
.ic v(xdut.xarray.q_15_4)={vdd} v(xdut.xarray.qb_15_4)=0 v(xdut.xcolumn4.xsense.lb)=0 v(xdut.xcolumn4.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_5)=0 v(xdut.xarray.qb_15_5)={vdd} v(xdut.xcolumn5.xsense.lb)={vdd} v(xdut.xcolumn5.xsense.lf)=0
.ic v(xdut.xarray.q_15_6)={vdd} v(xdut.xarray.qb_15_6)=0 v(xdut.xcolumn6.xsense.lb)=0 v(xdut.xcolumn6.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_7)=0 v(xdut.xarray.qb_15_7)={vdd} v(xdut.xcolumn7.xsense.lb)={vdd} v(xdut.xcolumn7.xsense.lf)=0
.ic v(xdut.xarray.q_15_8)={vdd} v(xdut.xarray.qb_15_8)=0 v(xdut.xcolumn8.xsense.lb)=0 v(xdut.xcolumn8.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_9)=0 v(xdut.xarray.qb_15_9)={vdd} v(xdut.xcolumn9.xsense.lb)={vdd} v(xdut.xcolumn9.xsense.lf)=0
.ic v(xdut.xarray.q_15_10)={vdd} v(xdut.xarray.qb_15_10)=0 v(xdut.xcolumn10.xsense.lb)=0 v(xdut.xcolumn10.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_11)=0 v(xdut.xarray.qb_15_11)={vdd} v(xdut.xcolumn11.xsense.lb)={vdd} v(xdut.xcolumn11.xsense.lf)=0
.ic v(xdut.xarray.q_15_12)={vdd} v(xdut.xarray.qb_15_12)=0 v(xdut.xcolumn12.xsense.lb)=0 v(xdut.xcolumn12.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_13)=0 v(xdut.xarray.qb_15_13)={vdd} v(xdut.xcolumn13.xsense.lb)={vdd} v(xdut.xcolumn13.xsense.lf)=0
.ic v(xdut.xarray.q_15_14)={vdd} v(xdut.xarray.qb_15_14)=0 v(xdut.xcolumn14.xsense.lb)=0 v(xdut.xcolumn14.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_15)=0 v(xdut.xarray.qb_15_15)={vdd} v(xdut.xcolumn15.xsense.lb)={vdd} v(xdut.xcolumn15.xsense.lf)=0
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

.csparam vsup={vdd}

.control
save v(clk) v(xdut.wlen) v(xdut.wer) v(xdut.ar0) v(xdut.ar1) v(xdut.ar2) v(xdut.ar3) v(xdut.rwl0) v(xdut.xcontrol.write_window) v(xdut.wden) v(xdut.pchb) v(xdut.se) v(xdut.xcolumn15.so) v(xdut.xarray.rwl_15_15) v(xdut.xarray.wwl_15_15) v(xdut.rbl15) v(xdut.wbl0) v(xdut.wbl1) v(xdut.wbl2) v(xdut.wbl3) v(xdut.wbl4) v(xdut.wbl5) v(xdut.wbl6) v(xdut.wbl7) v(xdut.wbl8) v(xdut.wbl9) v(xdut.wbl10) v(xdut.wbl11) v(xdut.wbl12) v(xdut.wbl13) v(xdut.wbl14) v(xdut.wbl15) v(xdut.wblb0) v(xdut.wblb1) v(xdut.wblb2) v(xdut.wblb3) v(xdut.wblb4) v(xdut.wblb5) v(xdut.wblb6) v(xdut.wblb7) v(xdut.wblb8) v(xdut.wblb9) v(xdut.wblb10) v(xdut.wblb11) v(xdut.wblb12)
save v(xdut.wblb13) v(xdut.wblb14) v(xdut.wblb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xarray.q_15_0) v(xdut.xarray.q_15_1) v(xdut.xarray.q_15_2) v(xdut.xarray.q_15_3) v(xdut.xarray.q_15_4) v(xdut.xarray.q_15_5) v(xdut.xarray.q_15_6) v(xdut.xarray.q_15_7) v(xdut.xarray.q_15_8) v(xdut.xarray.q_15_9) v(xdut.xarray.q_15_10) v(xdut.xarray.q_15_11) v(xdut.xarray.q_15_12) v(xdut.xarray.q_15_13) v(xdut.xarray.q_15_14) v(xdut.xarray.q_15_15) v(xdut.xarray.qb_15_0) v(xdut.xarray.qb_15_1) v(xdut.xarray.qb_15_2) v(xdut.xarray.qb_15_3) v(xdut.xarray.qb_15_4)
save v(xdut.xarray.qb_15_5) v(xdut.xarray.qb_15_6) v(xdut.xarray.qb_15_7) v(xdut.xarray.qb_15_8) v(xdut.xarray.qb_15_9) v(xdut.xarray.qb_15_10) v(xdut.xarray.qb_15_11) v(xdut.xarray.qb_15_12) v(xdut.xarray.qb_15_13) v(xdut.xarray.qb_15_14) v(xdut.xarray.qb_15_15) v(xdut.xarray.q_0_15) v(xdut.xarray.q_1_15) v(xdut.xarray.q_2_15) v(xdut.xarray.q_3_15) v(xdut.xarray.q_4_15) v(xdut.xarray.q_5_15) v(xdut.xarray.q_6_15) v(xdut.xarray.q_7_15) v(xdut.xarray.q_8_15) v(xdut.xarray.q_9_15) v(xdut.xarray.q_10_15) v(xdut.xarray.q_11_15) v(xdut.xarray.q_12_15) v(xdut.xarray.q_13_15) v(xdut.xarray.q_14_15) v(xdut.xarray.qb_0_15) v(xdut.xarray.qb_1_15) v(xdut.xarray.qb_2_15) v(xdut.xarray.qb_3_15) v(xdut.xarray.qb_4_15) v(xdut.xarray.qb_5_15) v(xdut.xarray.qb_6_15) v(xdut.xarray.qb_7_15) v(xdut.xarray.qb_8_15) v(xdut.xarray.qb_9_15) v(xdut.xarray.qb_10_15) v(xdut.xarray.qb_11_15) v(xdut.xarray.qb_12_15) v(xdut.xarray.qb_13_15)
save v(xdut.xarray.qb_14_15)
option klu

* Device bypass skips a device whose terminal voltages have not moved since the last iteration,
* which is most of the critical row and column in any cycle. It moved no figure by more than 0.12 ps at ss.
option bypass=1
tran 20p 44n
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let errors = 0

* stored states before the write, each within 10% of the rail its .ic set
meas tran tcheck when v(clk)=$&half rise=2
let k = 0
while time[k] lt tcheck
  let k = k + 1
end
foreach node xdut.xarray.q_15_0 xdut.xarray.qb_15_1 xdut.xarray.q_15_2 xdut.xarray.qb_15_3 xdut.xarray.q_15_4 xdut.xarray.qb_15_5 xdut.xarray.q_15_6 xdut.xarray.qb_15_7 xdut.xarray.q_15_8 xdut.xarray.qb_15_9 xdut.xarray.q_15_10 xdut.xarray.qb_15_11 xdut.xarray.q_15_12 xdut.xarray.qb_15_13 xdut.xarray.q_15_14 xdut.xarray.qb_15_15 xdut.xarray.q_0_15 xdut.xarray.q_1_15 xdut.xarray.q_2_15 xdut.xarray.q_3_15 xdut.xarray.q_4_15 xdut.xarray.q_5_15 xdut.xarray.q_6_15 xdut.xarray.q_7_15 xdut.xarray.q_8_15 xdut.xarray.q_9_15 xdut.xarray.q_10_15 xdut.xarray.q_11_15 xdut.xarray.q_12_15 xdut.xarray.q_13_15 xdut.xarray.q_14_15
  let level = v($node)[k]
  if level lt high
    echo "Error: $node is at $&level V before the write, not at VDD"
    let errors = errors + 1
  end
end
foreach node xdut.xarray.qb_15_0 xdut.xarray.q_15_1 xdut.xarray.qb_15_2 xdut.xarray.q_15_3 xdut.xarray.qb_15_4 xdut.xarray.q_15_5 xdut.xarray.qb_15_6 xdut.xarray.q_15_7 xdut.xarray.qb_15_8 xdut.xarray.q_15_9 xdut.xarray.qb_15_10 xdut.xarray.q_15_11 xdut.xarray.qb_15_12 xdut.xarray.q_15_13 xdut.xarray.qb_15_14 xdut.xarray.q_15_15 xdut.xarray.qb_0_15 xdut.xarray.qb_1_15 xdut.xarray.qb_2_15 xdut.xarray.qb_3_15 xdut.xarray.qb_4_15 xdut.xarray.qb_5_15 xdut.xarray.qb_6_15 xdut.xarray.qb_7_15 xdut.xarray.qb_8_15 xdut.xarray.qb_9_15 xdut.xarray.qb_10_15 xdut.xarray.qb_11_15 xdut.xarray.qb_12_15 xdut.xarray.qb_13_15 xdut.xarray.qb_14_15
  let level = v($node)[k]
  if level gt low
    echo "Error: $node is at $&level V before the write, not at 0"
    let errors = errors + 1
  end
end

* the write took: row 15 holds the new word at the read's clock edge
meas tran tread when v(clk)=$&half rise=3
let k = 0
while time[k] lt tread
  let k = k + 1
end
foreach node xdut.xarray.q_15_1 xdut.xarray.q_15_3 xdut.xarray.q_15_5 xdut.xarray.q_15_7 xdut.xarray.q_15_9 xdut.xarray.q_15_11 xdut.xarray.q_15_13 xdut.xarray.q_15_15 xdut.xarray.qb_15_0 xdut.xarray.qb_15_2 xdut.xarray.qb_15_4 xdut.xarray.qb_15_6 xdut.xarray.qb_15_8 xdut.xarray.qb_15_10 xdut.xarray.qb_15_12 xdut.xarray.qb_15_14
  let level = v($node)[k]
  if level lt high
    echo "Error: $node is at $&level V after the write, not at VDD"
    let errors = errors + 1
  end
end
foreach node xdut.xarray.q_15_0 xdut.xarray.q_15_2 xdut.xarray.q_15_4 xdut.xarray.q_15_6 xdut.xarray.q_15_8 xdut.xarray.q_15_10 xdut.xarray.q_15_12 xdut.xarray.q_15_14 xdut.xarray.qb_15_1 xdut.xarray.qb_15_3 xdut.xarray.qb_15_5 xdut.xarray.qb_15_7 xdut.xarray.qb_15_9 xdut.xarray.qb_15_11 xdut.xarray.qb_15_13 xdut.xarray.qb_15_15
  let level = v($node)[k]
  if level gt low
    echo "Error: $node is at $&level V after the write, not at 0"
    let errors = errors + 1
  end
end

* Q shows the word read at the end of the read and of the idle cycle, before the read of row 0
meas tran tidle when v(clk)=$&half rise=4
let k = 0
while time[k] lt tidle
  let k = k + 1
end
meas tran tlast when v(clk)=$&half rise=5
let m = k
while time[m] lt tlast
  let m = m + 1
end
foreach node q1 q3 q5 q7 q9 q11 q13 q15
  let level = v($node)[k]
  let last = v($node)[m]
  if level lt high or last lt high
    echo "Error: $node is at $&level V after the read and $&last V after the idle cycle, not at VDD"
    let errors = errors + 1
  end
end
foreach node q0 q2 q4 q6 q8 q10 q12 q14
  let level = v($node)[k]
  let last = v($node)[m]
  if level gt low or last gt low
    echo "Error: $node is at $&level V after the read and $&last V after the idle cycle, not at 0"
    let errors = errors + 1
  end
end

* SE rises in the read cycle alone
meas tran se_write max v(xdut.se) from=5n to=15n
meas tran se_idle max v(xdut.se) from=25n to=34n
if se_write gt low or se_idle gt low
  echo "Error: SE reached $&se_write V in the write cycle and $&se_idle V in the idle cycle"
  let errors = errors + 1
end

* precharge returns after the far-end RWL of the read is below 10% of VDD
* PCHB is taken at 90% of VDD, where the precharge device may start to conduct, and at control's output,
* the first column to see it.
meas tran rwl_off when v(xdut.xarray.rwl_15_15)=$&low fall=1 td=15n
meas tran precharge_on when v(xdut.pchb)=$&high fall=1 td=20n
let precharge_gap = (precharge_on - rwl_off)*1e9

* the registered WE has settled (within 10% of its rail) before the write window and WLEN open,
* in the write and in the read right after it
meas tran wer_up when v(xdut.wer)=$&high rise=1 td=5n
meas tran wer_down when v(xdut.wer)=$&low fall=1 td=15n
meas tran window_write when v(xdut.xcontrol.write_window)=$&low rise=1 td=5n
meas tran window_read when v(xdut.xcontrol.write_window)=$&low rise=1 td=15n
meas tran wlen_write when v(xdut.wlen)=$&low rise=1 td=5n
meas tran wlen_read when v(xdut.wlen)=$&low rise=1 td=15n
let wden_open_gap = (window_write - wer_up)*1e9
let gap = (window_read - wer_down)*1e9
if gap lt wden_open_gap
  let wden_open_gap = gap
end
let wer_to_wlen = (wlen_write - wer_up)*1e9
let gap = (wlen_read - wer_down)*1e9
if gap lt wer_to_wlen
  let wer_to_wlen = gap
end

* the registered address has settled (within 10% of its rail) before WLEN opens, every bit rising
* into the write of row 15 and falling into the read of row 0
meas tran wlen_row0 when v(xdut.wlen)=$&low rise=1 td=35n
meas tran ar0_fall when v(xdut.ar0)=$&low fall=1 td=35n
meas tran ar1_fall when v(xdut.ar1)=$&low fall=1 td=35n
meas tran ar2_fall when v(xdut.ar2)=$&low fall=1 td=35n
meas tran ar3_fall when v(xdut.ar3)=$&low fall=1 td=35n
meas tran ar0_rise when v(xdut.ar0)=$&high rise=1 td=5n
meas tran ar1_rise when v(xdut.ar1)=$&high rise=1 td=5n
meas tran ar2_rise when v(xdut.ar2)=$&high rise=1 td=5n
meas tran ar3_rise when v(xdut.ar3)=$&high rise=1 td=5n
let ar_to_wlen = (wlen_row0 - ar0_fall)*1e9
let gap = (wlen_row0 - ar1_fall)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_row0 - ar2_fall)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_row0 - ar3_fall)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_write - ar0_rise)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_write - ar1_rise)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_write - ar2_rise)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_write - ar3_rise)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end

* the write drivers let go after the far-end WWL is below 10% of VDD
* WDEN is taken at 90% of VDD at control's output, where the bitline pull-ups may start to conduct.
meas tran wwl_off when v(xdut.xarray.wwl_15_15)=$&low fall=1 td=10n
meas tran wden_off when v(xdut.wden)=$&high fall=1 td=10n
let wden_release_gap = (wden_off - wwl_off)*1e9

* SE rises after the far column's sense output has settled
meas tran sense_settled when v(xdut.xcolumn15.so)=$&high rise=1 td=15n
meas tran se_rise when v(xdut.se)=$&half rise=1 td=15n
let se_margin = (se_rise - sense_settled)*1e9

* lowest write bitline in the read and idle cycles
let wbl_low = vsup
meas tran lowest min v(xdut.wbl0) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb0) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl1) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb1) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl2) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb2) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl3) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb3) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl4) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb4) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl5) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb5) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl6) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb6) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl7) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb7) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl8) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb8) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl9) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb9) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl10) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb10) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl11) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb11) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl12) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb12) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl13) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb13) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl14) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb14) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl15) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb15) from=15n to=34n
if lowest lt wbl_low
  let wbl_low = lowest
end
let wbl_droop = (vsup - wbl_low)*1e3

* waveforms behind the figures, for review
set filetype=ascii
write control.raw v(clk) v(xdut.wlen) v(xdut.ar0) v(xdut.ar1) v(xdut.ar2) v(xdut.ar3) v(xdut.wer) v(xdut.xcontrol.write_window) v(xdut.wden) v(xdut.pchb) v(xdut.se) v(xdut.xcolumn15.so) v(xdut.rwl0) v(xdut.xarray.rwl_15_15) v(xdut.xarray.wwl_15_15) v(xdut.wbl0) v(xdut.wbl1) v(xdut.wbl2) v(xdut.wbl3) v(xdut.wbl4) v(xdut.wbl5) v(xdut.wbl6) v(xdut.wbl7) v(xdut.wbl8) v(xdut.wbl9) v(xdut.wbl10) v(xdut.wbl11) v(xdut.wbl12) v(xdut.wbl13) v(xdut.wbl14) v(xdut.wbl15) v(xdut.wblb0) v(xdut.wblb1) v(xdut.wblb2) v(xdut.wblb3) v(xdut.wblb4) v(xdut.wblb5) v(xdut.wblb6) v(xdut.wblb7) v(xdut.wblb8) v(xdut.wblb9) v(xdut.wblb10) v(xdut.wblb11) v(xdut.wblb12) v(xdut.wblb13) v(xdut.wblb14) v(xdut.wblb15)

print precharge_gap wden_open_gap wer_to_wlen ar_to_wlen wden_release_gap se_margin wbl_droop wbl_low errors
echo "precharge_gap_ns = $&precharge_gap"
echo "wden_open_gap_ns = $&wden_open_gap"
echo "wer_to_wlen_ns = $&wer_to_wlen"
echo "ar_to_wlen_ns = $&ar_to_wlen"
echo "wden_release_gap_ns = $&wden_release_gap"
echo "se_margin_ns = $&se_margin"
echo "wbl_droop_mv = $&wbl_droop"
echo "wbl_min_v = $&wbl_low"
echo "control_errors = $&errors"
.endc
.end
