control: a write of row 15, a read of row 0 holding its inverse, a write of row 15 after that read, a read of row 15 and an idle cycle, through control, decoder and the row and column loads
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
* A short first pulse starts with an idle cycle at address 0. Then a write of row 15 (a) at 5 ns,
* a read of row 0 (b) at 15 ns, a write of row 15 at 25 ns, a read of it at 35 ns and an idle cycle
* at 45 ns. Row 0's cell in column 15 holds the inverse of the first word's bit, so a read of b
* that let a's write through would show. Every address bit flips at the falls into the first three
* cycles and into the idle one.
Vclk clk_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0)
Xclk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_4

* inputs, changed at each CLK fall
Vwe we_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
Vre re_in 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
Va a_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
Vd d_in 0 pwl(0 0 20n 0 20.1n {vdd})
Vdb db_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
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

* stored states: row 15 holds the inverse of the first word (odd columns 1), column 15 holds ones,
* and every sense latch shows the first word, so that each Q must move in the last read
.ic v(xdut.xarray.q_15_0)=0 v(xdut.xarray.qb_15_0)={vdd} v(xdut.xperiphery.xcolumn0.xsense.lb)=0 v(xdut.xperiphery.xcolumn0.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_1)={vdd} v(xdut.xarray.qb_15_1)=0 v(xdut.xperiphery.xcolumn1.xsense.lb)={vdd} v(xdut.xperiphery.xcolumn1.xsense.lf)=0
.ic v(xdut.xarray.q_15_2)=0 v(xdut.xarray.qb_15_2)={vdd} v(xdut.xperiphery.xcolumn2.xsense.lb)=0 v(xdut.xperiphery.xcolumn2.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_3)={vdd} v(xdut.xarray.qb_15_3)=0 v(xdut.xperiphery.xcolumn3.xsense.lb)={vdd} v(xdut.xperiphery.xcolumn3.xsense.lf)=0
.ic v(xdut.xarray.q_15_4)=0 v(xdut.xarray.qb_15_4)={vdd} v(xdut.xperiphery.xcolumn4.xsense.lb)=0 v(xdut.xperiphery.xcolumn4.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_5)={vdd} v(xdut.xarray.qb_15_5)=0 v(xdut.xperiphery.xcolumn5.xsense.lb)={vdd} v(xdut.xperiphery.xcolumn5.xsense.lf)=0
.ic v(xdut.xarray.q_15_6)=0 v(xdut.xarray.qb_15_6)={vdd} v(xdut.xperiphery.xcolumn6.xsense.lb)=0 v(xdut.xperiphery.xcolumn6.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_7)={vdd} v(xdut.xarray.qb_15_7)=0 v(xdut.xperiphery.xcolumn7.xsense.lb)={vdd} v(xdut.xperiphery.xcolumn7.xsense.lf)=0
.ic v(xdut.xarray.q_15_8)=0 v(xdut.xarray.qb_15_8)={vdd} v(xdut.xperiphery.xcolumn8.xsense.lb)=0 v(xdut.xperiphery.xcolumn8.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_9)={vdd} v(xdut.xarray.qb_15_9)=0 v(xdut.xperiphery.xcolumn9.xsense.lb)={vdd} v(xdut.xperiphery.xcolumn9.xsense.lf)=0
.ic v(xdut.xarray.q_15_10)=0 v(xdut.xarray.qb_15_10)={vdd} v(xdut.xperiphery.xcolumn10.xsense.lb)=0 v(xdut.xperiphery.xcolumn10.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_11)={vdd} v(xdut.xarray.qb_15_11)=0 v(xdut.xperiphery.xcolumn11.xsense.lb)={vdd} v(xdut.xperiphery.xcolumn11.xsense.lf)=0
.ic v(xdut.xarray.q_15_12)=0 v(xdut.xarray.qb_15_12)={vdd} v(xdut.xperiphery.xcolumn12.xsense.lb)=0 v(xdut.xperiphery.xcolumn12.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_13)={vdd} v(xdut.xarray.qb_15_13)=0 v(xdut.xperiphery.xcolumn13.xsense.lb)={vdd} v(xdut.xperiphery.xcolumn13.xsense.lf)=0
.ic v(xdut.xarray.q_15_14)=0 v(xdut.xarray.qb_15_14)={vdd} v(xdut.xperiphery.xcolumn14.xsense.lb)=0 v(xdut.xperiphery.xcolumn14.xsense.lf)={vdd}
.ic v(xdut.xarray.q_15_15)={vdd} v(xdut.xarray.qb_15_15)=0 v(xdut.xperiphery.xcolumn15.xsense.lb)={vdd} v(xdut.xperiphery.xcolumn15.xsense.lf)=0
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
save v(clk) v(xdut.wlen) v(xdut.wer) v(xdut.ar0) v(xdut.ar1) v(xdut.ar2) v(xdut.ar3) v(xdut.rwl0) v(xdut.xcontrol.write_window) v(xdut.wden) v(xdut.pchb) v(xdut.se) v(xdut.xperiphery.xcolumn15.so) v(xdut.xarray.rwl_15_15) v(xdut.xarray.wwl_15_15) v(xdut.xarray.dwwl_16_16) v(xdut.xarray.drwl_16_16) v(xdut.xcontrol.xinputs.open) v(xdut.xcontrol.xinputs.open_data) v(xdut.xdecoder.wen) v(xdut.xdecoder.ren) v(xdut.xdecoder.wen) v(xdut.xdecoder.ren) v(xdut.dr15) v(xdut.xdecoder.pa0) v(xdut.xdecoder.pa1) v(xdut.xdecoder.pa2) v(xdut.xdecoder.pa3) v(xdut.xdecoder.pb0) v(xdut.xdecoder.pb1) v(xdut.xdecoder.pb2) v(xdut.xdecoder.pb3) v(xdut.wbl0) v(xdut.wbl1) v(xdut.wbl2) v(xdut.wbl3) v(xdut.wbl4) v(xdut.wbl5) v(xdut.wbl6) v(xdut.wbl7)
save v(xdut.wbl8) v(xdut.wbl9) v(xdut.wbl10) v(xdut.wbl11) v(xdut.wbl12) v(xdut.wbl13) v(xdut.wbl14) v(xdut.wbl15) v(xdut.wblb0) v(xdut.wblb1) v(xdut.wblb2) v(xdut.wblb3) v(xdut.wblb4) v(xdut.wblb5) v(xdut.wblb6) v(xdut.wblb7) v(xdut.wblb8) v(xdut.wblb9) v(xdut.wblb10) v(xdut.wblb11) v(xdut.wblb12) v(xdut.wblb13) v(xdut.wblb14) v(xdut.wblb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xdut.xarray.q_15_0) v(xdut.xarray.q_15_1) v(xdut.xarray.q_15_2) v(xdut.xarray.q_15_3) v(xdut.xarray.q_15_4) v(xdut.xarray.q_15_5) v(xdut.xarray.q_15_6) v(xdut.xarray.q_15_7) v(xdut.xarray.q_15_8) v(xdut.xarray.q_15_9) v(xdut.xarray.q_15_10) v(xdut.xarray.q_15_11) v(xdut.xarray.q_15_12) v(xdut.xarray.q_15_13) v(xdut.xarray.q_15_14) v(xdut.xarray.q_15_15) v(xdut.xarray.qb_15_0) v(xdut.xarray.qb_15_1) v(xdut.xarray.qb_15_2) v(xdut.xarray.qb_15_3) v(xdut.xarray.qb_15_4) v(xdut.xarray.qb_15_5) v(xdut.xarray.qb_15_6) v(xdut.xarray.qb_15_7) v(xdut.xarray.qb_15_8) v(xdut.xarray.qb_15_9) v(xdut.xarray.qb_15_10) v(xdut.xarray.qb_15_11) v(xdut.xarray.qb_15_12) v(xdut.xarray.qb_15_13) v(xdut.xarray.qb_15_14) v(xdut.xarray.qb_15_15) v(xdut.xarray.q_0_15) v(xdut.xarray.q_1_15) v(xdut.xarray.q_2_15) v(xdut.xarray.q_3_15) v(xdut.xarray.q_4_15) v(xdut.xarray.q_5_15) v(xdut.xarray.q_6_15) v(xdut.xarray.q_7_15)
save v(xdut.xarray.q_8_15) v(xdut.xarray.q_9_15) v(xdut.xarray.q_10_15) v(xdut.xarray.q_11_15) v(xdut.xarray.q_12_15) v(xdut.xarray.q_13_15) v(xdut.xarray.q_14_15) v(xdut.xarray.qb_0_15) v(xdut.xarray.qb_1_15) v(xdut.xarray.qb_2_15) v(xdut.xarray.qb_3_15) v(xdut.xarray.qb_4_15) v(xdut.xarray.qb_5_15) v(xdut.xarray.qb_6_15) v(xdut.xarray.qb_7_15) v(xdut.xarray.qb_8_15) v(xdut.xarray.qb_9_15) v(xdut.xarray.qb_10_15) v(xdut.xarray.qb_11_15) v(xdut.xarray.qb_12_15) v(xdut.xarray.qb_13_15) v(xdut.xarray.qb_14_15)
option klu

* Device bypass skips a device whose terminal voltages have not moved since the last iteration,
* which is most of the critical row and column in any cycle. It moved no figure by more than 0.12 ps at ss.
option bypass=1
tran 20p 49n
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let errors = 0

* stored states before the first write, each within 10% of the rail its .ic set
meas tran tstart when v(clk)=$&half rise=2
let k = 0
while time[k] lt tstart
  let k = k + 1
end
foreach node xdut.xarray.q_15_1 xdut.xarray.q_15_3 xdut.xarray.q_15_5 xdut.xarray.q_15_7 xdut.xarray.q_15_9 xdut.xarray.q_15_11 xdut.xarray.q_15_13 xdut.xarray.q_15_15 xdut.xarray.qb_15_0 xdut.xarray.qb_15_2 xdut.xarray.qb_15_4 xdut.xarray.qb_15_6 xdut.xarray.qb_15_8 xdut.xarray.qb_15_10 xdut.xarray.qb_15_12 xdut.xarray.qb_15_14 xdut.xarray.q_0_15 xdut.xarray.q_1_15 xdut.xarray.q_2_15 xdut.xarray.q_3_15 xdut.xarray.q_4_15 xdut.xarray.q_5_15 xdut.xarray.q_6_15 xdut.xarray.q_7_15 xdut.xarray.q_8_15 xdut.xarray.q_9_15 xdut.xarray.q_10_15 xdut.xarray.q_11_15 xdut.xarray.q_12_15 xdut.xarray.q_13_15 xdut.xarray.q_14_15
  let level = v($node)[k]
  if level lt high
    echo "Error: $node is at $&level V before the first write, not at VDD"
    let errors = errors + 1
  end
end
foreach node xdut.xarray.q_15_0 xdut.xarray.q_15_2 xdut.xarray.q_15_4 xdut.xarray.q_15_6 xdut.xarray.q_15_8 xdut.xarray.q_15_10 xdut.xarray.q_15_12 xdut.xarray.q_15_14 xdut.xarray.qb_15_1 xdut.xarray.qb_15_3 xdut.xarray.qb_15_5 xdut.xarray.qb_15_7 xdut.xarray.qb_15_9 xdut.xarray.qb_15_11 xdut.xarray.qb_15_13 xdut.xarray.qb_15_15 xdut.xarray.qb_0_15 xdut.xarray.qb_1_15 xdut.xarray.qb_2_15 xdut.xarray.qb_3_15 xdut.xarray.qb_4_15 xdut.xarray.qb_5_15 xdut.xarray.qb_6_15 xdut.xarray.qb_7_15 xdut.xarray.qb_8_15 xdut.xarray.qb_9_15 xdut.xarray.qb_10_15 xdut.xarray.qb_11_15 xdut.xarray.qb_12_15 xdut.xarray.qb_13_15 xdut.xarray.qb_14_15
  let level = v($node)[k]
  if level gt low
    echo "Error: $node is at $&level V before the first write, not at 0"
    let errors = errors + 1
  end
end

* the first write took, and row 0 kept its bit
meas tran tread_b when v(clk)=$&half rise=3
let k = 0
while time[k] lt tread_b
  let k = k + 1
end
foreach node xdut.xarray.q_15_0 xdut.xarray.q_15_2 xdut.xarray.q_15_4 xdut.xarray.q_15_6 xdut.xarray.q_15_8 xdut.xarray.q_15_10 xdut.xarray.q_15_12 xdut.xarray.q_15_14 xdut.xarray.qb_15_1 xdut.xarray.qb_15_3 xdut.xarray.qb_15_5 xdut.xarray.qb_15_7 xdut.xarray.qb_15_9 xdut.xarray.qb_15_11 xdut.xarray.qb_15_13 xdut.xarray.qb_15_15 xdut.xarray.q_0_15
  let level = v($node)[k]
  if level lt high
    echo "Error: $node is at $&level V after the first write, not at VDD"
    let errors = errors + 1
  end
end
foreach node xdut.xarray.q_15_1 xdut.xarray.q_15_3 xdut.xarray.q_15_5 xdut.xarray.q_15_7 xdut.xarray.q_15_9 xdut.xarray.q_15_11 xdut.xarray.q_15_13 xdut.xarray.q_15_15 xdut.xarray.qb_15_0 xdut.xarray.qb_15_2 xdut.xarray.qb_15_4 xdut.xarray.qb_15_6 xdut.xarray.qb_15_8 xdut.xarray.qb_15_10 xdut.xarray.qb_15_12 xdut.xarray.qb_15_14 xdut.xarray.qb_0_15
  let level = v($node)[k]
  if level gt low
    echo "Error: $node is at $&level V after the first write, not at 0"
    let errors = errors + 1
  end
end

* the read of row 0 gave its own bit, not the one just written into row 15, and left it stored
meas tran twrite_again when v(clk)=$&half rise=4
let k = 0
while time[k] lt twrite_again
  let k = k + 1
end
foreach node q15 xdut.xarray.q_0_15
  let level = v($node)[k]
  if level lt high
    echo "Error: $node is at $&level V after the read of row 0, not at VDD"
    let errors = errors + 1
  end
end
foreach node xdut.xarray.qb_0_15
  let level = v($node)[k]
  if level gt low
    echo "Error: $node is at $&level V after the read of row 0, not at 0"
    let errors = errors + 1
  end
end

* the write after the read took
meas tran tread_a when v(clk)=$&half rise=5
let k = 0
while time[k] lt tread_a
  let k = k + 1
end
foreach node xdut.xarray.q_15_1 xdut.xarray.q_15_3 xdut.xarray.q_15_5 xdut.xarray.q_15_7 xdut.xarray.q_15_9 xdut.xarray.q_15_11 xdut.xarray.q_15_13 xdut.xarray.q_15_15 xdut.xarray.qb_15_0 xdut.xarray.qb_15_2 xdut.xarray.qb_15_4 xdut.xarray.qb_15_6 xdut.xarray.qb_15_8 xdut.xarray.qb_15_10 xdut.xarray.qb_15_12 xdut.xarray.qb_15_14 xdut.xarray.q_0_15
  let level = v($node)[k]
  if level lt high
    echo "Error: $node is at $&level V after the second write, not at VDD"
    let errors = errors + 1
  end
end
foreach node xdut.xarray.q_15_0 xdut.xarray.q_15_2 xdut.xarray.q_15_4 xdut.xarray.q_15_6 xdut.xarray.q_15_8 xdut.xarray.q_15_10 xdut.xarray.q_15_12 xdut.xarray.q_15_14 xdut.xarray.qb_15_1 xdut.xarray.qb_15_3 xdut.xarray.qb_15_5 xdut.xarray.qb_15_7 xdut.xarray.qb_15_9 xdut.xarray.qb_15_11 xdut.xarray.qb_15_13 xdut.xarray.qb_15_15 xdut.xarray.qb_0_15
  let level = v($node)[k]
  if level gt low
    echo "Error: $node is at $&level V after the second write, not at 0"
    let errors = errors + 1
  end
end

* Q shows the second word after its read and through the idle cycle
meas tran tidle when v(clk)=$&half rise=6
let k = 0
while time[k] lt tidle
  let k = k + 1
end
let m = length(time) - 1
foreach node q1 q3 q5 q7 q9 q11 q13 q15
  let level = v($node)[k]
  let last = v($node)[m]
  if level lt high or last lt high
    echo "Error: $node is at $&level V after the read and $&last V at the end, not at VDD"
    let errors = errors + 1
  end
end
foreach node q0 q2 q4 q6 q8 q10 q12 q14
  let level = v($node)[k]
  let last = v($node)[m]
  if level gt low or last gt low
    echo "Error: $node is at $&level V after the read and $&last V at the end, not at 0"
    let errors = errors + 1
  end
end

* SE rises in the reads alone, never in the writes or the idle cycle
meas tran se_first_write max v(xdut.se) from=5n to=14.9n
meas tran se_second_write max v(xdut.se) from=25n to=34.9n
meas tran se_idle max v(xdut.se) from=45n to=49n
if se_first_write gt low or se_second_write gt low or se_idle gt low
  echo "Error: SE reached $&se_first_write and $&se_second_write V in the writes and $&se_idle V in the idle cycle"
  let errors = errors + 1
end

* precharge returns after the far-end RWL of each read is below 10% of VDD
* PCHB is taken at 90% of VDD, where the precharge device may start to conduct, and at control's output,
* the first column to see it. Row 0 is lumped, so its far end is the driver's own node.
meas tran rwl_off_b when v(xdut.rwl0)=$&low fall=1 td=15n
meas tran precharge_on_b when v(xdut.pchb)=$&high fall=1 td=20n
meas tran rwl_off_a when v(xdut.xarray.rwl_15_15)=$&low fall=1 td=35n
meas tran precharge_on_a when v(xdut.pchb)=$&high fall=1 td=40n
let precharge_gap = (precharge_on_b - rwl_off_b)*1e9
let gap = (precharge_on_a - rwl_off_a)*1e9
if gap lt precharge_gap
  let precharge_gap = gap
end

* the latched WE and address settle (within 10% of the rail) before the write window and WLEN open:
* WE and every address bit rise into the first write, fall into the read of row 0 and rise into
* the second write
meas tran wer_first when v(xdut.wer)=$&high rise=1 td=2.5n
meas tran wer_read when v(xdut.wer)=$&low fall=1 td=10n
meas tran wer_second when v(xdut.wer)=$&high rise=1 td=20n
meas tran window_first when v(xdut.xcontrol.write_window)=$&low rise=1 td=4n
meas tran window_read when v(xdut.xcontrol.write_window)=$&low rise=1 td=14n
meas tran window_second when v(xdut.xcontrol.write_window)=$&low rise=1 td=24n
meas tran wlen_first when v(xdut.wlen)=$&low rise=1 td=4n
meas tran wlen_read when v(xdut.wlen)=$&low rise=1 td=14n
meas tran wlen_second when v(xdut.wlen)=$&low rise=1 td=24n
let wden_open_gap = (window_first - wer_first)*1e9
let wer_to_wlen = (wlen_first - wer_first)*1e9
let gap = (window_read - wer_read)*1e9
if gap lt wden_open_gap
  let wden_open_gap = gap
end
let gap = (window_second - wer_second)*1e9
if gap lt wden_open_gap
  let wden_open_gap = gap
end
let gap = (wlen_read - wer_read)*1e9
if gap lt wer_to_wlen
  let wer_to_wlen = gap
end
let gap = (wlen_second - wer_second)*1e9
if gap lt wer_to_wlen
  let wer_to_wlen = gap
end
let ar_to_wlen = 10
meas tran ar0_first when v(xdut.ar0)=$&high rise=1 td=2.5n
meas tran ar0_read when v(xdut.ar0)=$&low fall=1 td=10n
meas tran ar0_second when v(xdut.ar0)=$&high rise=1 td=20n
let gap = (wlen_first - ar0_first)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_read - ar0_read)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_second - ar0_second)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
meas tran ar1_first when v(xdut.ar1)=$&high rise=1 td=2.5n
meas tran ar1_read when v(xdut.ar1)=$&low fall=1 td=10n
meas tran ar1_second when v(xdut.ar1)=$&high rise=1 td=20n
let gap = (wlen_first - ar1_first)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_read - ar1_read)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_second - ar1_second)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
meas tran ar2_first when v(xdut.ar2)=$&high rise=1 td=2.5n
meas tran ar2_read when v(xdut.ar2)=$&low fall=1 td=10n
meas tran ar2_second when v(xdut.ar2)=$&high rise=1 td=20n
let gap = (wlen_first - ar2_first)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_read - ar2_read)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_second - ar2_second)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
meas tran ar3_first when v(xdut.ar3)=$&high rise=1 td=2.5n
meas tran ar3_read when v(xdut.ar3)=$&low fall=1 td=10n
meas tran ar3_second when v(xdut.ar3)=$&high rise=1 td=20n
let gap = (wlen_first - ar3_first)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_read - ar3_read)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end
let gap = (wlen_second - ar3_second)*1e9
if gap lt ar_to_wlen
  let ar_to_wlen = gap
end

* the write drivers let go after the far-end WWL is below 10% of VDD, in both writes
* WDEN is taken at 90% of VDD at control's output, where the bitline pull-ups may start to conduct.
meas tran wwl_off_first when v(xdut.xarray.wwl_15_15)=$&low fall=1 td=10n
meas tran wden_off_first when v(xdut.wden)=$&high fall=1 td=10n
meas tran wwl_off_second when v(xdut.xarray.wwl_15_15)=$&low fall=1 td=30n
meas tran wden_off_second when v(xdut.wden)=$&high fall=1 td=30n
let wden_release_gap = (wden_off_first - wwl_off_first)*1e9
let gap = (wden_off_second - wwl_off_second)*1e9
if gap lt wden_release_gap
  let wden_release_gap = gap
end

* the input latches open only after the far dummy wordline of the access is below 10% of VDD
* Each enable is taken at 10% of VDD at its driver, where the nearest latch starts to open.
meas tran dwwl_off_first when v(xdut.xarray.dwwl_16_16)=$&low fall=1 td=10n
meas tran drwl_off_b when v(xdut.xarray.drwl_16_16)=$&low fall=1 td=20n
meas tran dwwl_off_second when v(xdut.xarray.dwwl_16_16)=$&low fall=1 td=30n
meas tran drwl_off_a when v(xdut.xarray.drwl_16_16)=$&low fall=1 td=40n
let latch_open_gap = 10
meas tran open_first when v(xdut.xcontrol.xinputs.open)=$&low rise=1 td=10n
meas tran open_b when v(xdut.xcontrol.xinputs.open)=$&low rise=1 td=20n
meas tran open_second when v(xdut.xcontrol.xinputs.open)=$&low rise=1 td=30n
meas tran open_a when v(xdut.xcontrol.xinputs.open)=$&low rise=1 td=40n
meas tran open_data_first when v(xdut.xcontrol.xinputs.open_data)=$&low rise=1 td=10n
meas tran open_data_b when v(xdut.xcontrol.xinputs.open_data)=$&low rise=1 td=20n
meas tran open_data_second when v(xdut.xcontrol.xinputs.open_data)=$&low rise=1 td=30n
meas tran open_data_a when v(xdut.xcontrol.xinputs.open_data)=$&low rise=1 td=40n
let gap = (open_first - dwwl_off_first)*1e9
if gap lt latch_open_gap
  let latch_open_gap = gap
end
let gap = (open_b - drwl_off_b)*1e9
if gap lt latch_open_gap
  let latch_open_gap = gap
end
let gap = (open_second - dwwl_off_second)*1e9
if gap lt latch_open_gap
  let latch_open_gap = gap
end
let gap = (open_a - drwl_off_a)*1e9
if gap lt latch_open_gap
  let latch_open_gap = gap
end
let gap = (open_data_first - dwwl_off_first)*1e9
if gap lt latch_open_gap
  let latch_open_gap = gap
end
let gap = (open_data_b - drwl_off_b)*1e9
if gap lt latch_open_gap
  let latch_open_gap = gap
end
let gap = (open_data_second - dwwl_off_second)*1e9
if gap lt latch_open_gap
  let latch_open_gap = gap
end
let gap = (open_data_a - drwl_off_a)*1e9
if gap lt latch_open_gap
  let latch_open_gap = gap
end

* the predecoded lines settle (within 10% of the rail they end on) before WEN or REN reaches 10% of
* VDD. Both run as tracks past every row driver, whose extraction carries their wire, so each is one node. A line's settling time is the last point of the low phase where it lies outside that band,
* so a line that does not move gives the whole low phase.
meas tran wen_first when v(xdut.xdecoder.wen)=$&low rise=1 td=4n
meas tran ren_b when v(xdut.xdecoder.ren)=$&low rise=1 td=14n
meas tran wen_second when v(xdut.xdecoder.wen)=$&low rise=1 td=24n
meas tran ren_a when v(xdut.xdecoder.ren)=$&low rise=1 td=34n
let predecode_gap = 10
let enable = wen_first
let window = (time ge 2.5e-9) and (time le enable)
let k = 0
while time[k] lt enable
  let k = k + 1
end
foreach line xdut.xdecoder.pa0 xdut.xdecoder.pa1 xdut.xdecoder.pa2 xdut.xdecoder.pa3 xdut.xdecoder.pb0 xdut.xdecoder.pb1 xdut.xdecoder.pb2 xdut.xdecoder.pb3
  let final = v($line)[k]
  let outside = (v($line) lt high) * window * time
  if final lt half
    let outside = (v($line) gt low) * window * time
  end
  let settled = vecmax(outside)
  if settled lt 2.5e-9
    let settled = 2.5e-9
  end
  let gap = (enable - settled)*1e9
  if gap lt predecode_gap
    let predecode_gap = gap
  end
end
let enable = ren_b
let window = (time ge 10e-9) and (time le enable)
let k = 0
while time[k] lt enable
  let k = k + 1
end
foreach line xdut.xdecoder.pa0 xdut.xdecoder.pa1 xdut.xdecoder.pa2 xdut.xdecoder.pa3 xdut.xdecoder.pb0 xdut.xdecoder.pb1 xdut.xdecoder.pb2 xdut.xdecoder.pb3
  let final = v($line)[k]
  let outside = (v($line) lt high) * window * time
  if final lt half
    let outside = (v($line) gt low) * window * time
  end
  let settled = vecmax(outside)
  if settled lt 10e-9
    let settled = 10e-9
  end
  let gap = (enable - settled)*1e9
  if gap lt predecode_gap
    let predecode_gap = gap
  end
end
let enable = wen_second
let window = (time ge 20e-9) and (time le enable)
let k = 0
while time[k] lt enable
  let k = k + 1
end
foreach line xdut.xdecoder.pa0 xdut.xdecoder.pa1 xdut.xdecoder.pa2 xdut.xdecoder.pa3 xdut.xdecoder.pb0 xdut.xdecoder.pb1 xdut.xdecoder.pb2 xdut.xdecoder.pb3
  let final = v($line)[k]
  let outside = (v($line) lt high) * window * time
  if final lt half
    let outside = (v($line) gt low) * window * time
  end
  let settled = vecmax(outside)
  if settled lt 20e-9
    let settled = 20e-9
  end
  let gap = (enable - settled)*1e9
  if gap lt predecode_gap
    let predecode_gap = gap
  end
end
let enable = ren_a
let window = (time ge 30e-9) and (time le enable)
let k = 0
while time[k] lt enable
  let k = k + 1
end
foreach line xdut.xdecoder.pa0 xdut.xdecoder.pa1 xdut.xdecoder.pa2 xdut.xdecoder.pa3 xdut.xdecoder.pb0 xdut.xdecoder.pb1 xdut.xdecoder.pb2 xdut.xdecoder.pb3
  let final = v($line)[k]
  let outside = (v($line) lt high) * window * time
  if final lt half
    let outside = (v($line) gt low) * window * time
  end
  let settled = vecmax(outside)
  if settled lt 30e-9
    let settled = 30e-9
  end
  let gap = (enable - settled)*1e9
  if gap lt predecode_gap
    let predecode_gap = gap
  end
end

* SE rises after the far column's sense output has settled, in the read of row 15's far-end 1
meas tran sense_settled when v(xdut.xperiphery.xcolumn15.so)=$&high rise=1 td=35n
meas tran se_rise when v(xdut.se)=$&half rise=1 td=35n
let se_margin = (se_rise - sense_settled)*1e9

* CLK at the pin to the far end of the selected wordline, the read of row 15 and the write before it
meas tran clock_write when v(clk)=$&half rise=1 td=24n
meas tran wwl_on when v(xdut.xarray.wwl_15_15)=$&half rise=1 td=24n
meas tran clock_read when v(clk)=$&half rise=1 td=34n
meas tran rwl_on when v(xdut.xarray.rwl_15_15)=$&half rise=1 td=34n
let clk_to_rwl = (rwl_on - clock_read)*1e9
let clk_to_wwl = (wwl_on - clock_write)*1e9
let clk_to_wordline = clk_to_rwl
if clk_to_wwl gt clk_to_wordline
  let clk_to_wordline = clk_to_wwl
end

* lowest write bitline in the read and idle cycles, each after a write
let wbl_low = vsup
meas tran lowest min v(xdut.wbl0) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl0) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl1) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl1) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl2) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl2) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl3) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl3) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl4) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl4) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl5) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl5) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl6) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl6) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl7) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl7) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl8) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl8) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl9) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl9) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl10) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl10) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl11) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl11) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl12) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl12) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl13) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl13) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl14) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl14) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl15) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wbl15) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb0) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb0) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb1) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb1) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb2) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb2) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb3) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb3) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb4) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb4) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb5) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb5) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb6) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb6) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb7) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb7) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb8) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb8) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb9) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb9) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb10) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb10) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb11) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb11) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb12) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb12) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb13) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb13) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb14) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb14) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb15) from=15n to=25n
if lowest lt wbl_low
  let wbl_low = lowest
end
meas tran lowest min v(xdut.wblb15) from=35n to=49n
if lowest lt wbl_low
  let wbl_low = lowest
end
let wbl_droop = (vsup - wbl_low)*1e3

* waveforms behind the figures, for review
set filetype=ascii
write control.raw v(clk) v(xdut.wlen) v(xdut.wer) v(xdut.ar0) v(xdut.ar1) v(xdut.ar2) v(xdut.ar3) v(xdut.rwl0) v(xdut.xcontrol.write_window) v(xdut.wden) v(xdut.pchb) v(xdut.se) v(xdut.xperiphery.xcolumn15.so) v(xdut.xarray.rwl_15_15) v(xdut.xarray.wwl_15_15) v(xdut.xarray.dwwl_16_16) v(xdut.xarray.drwl_16_16) v(xdut.xcontrol.xinputs.open) v(xdut.xcontrol.xinputs.open_data) v(xdut.xdecoder.wen) v(xdut.xdecoder.ren) v(xdut.xdecoder.wen) v(xdut.xdecoder.ren) v(xdut.dr15) v(xdut.xdecoder.pa0) v(xdut.xdecoder.pa1) v(xdut.xdecoder.pa2) v(xdut.xdecoder.pa3) v(xdut.xdecoder.pb0) v(xdut.xdecoder.pb1) v(xdut.xdecoder.pb2) v(xdut.xdecoder.pb3) v(xdut.wbl0) v(xdut.wbl1) v(xdut.wbl2) v(xdut.wbl3) v(xdut.wbl4) v(xdut.wbl5) v(xdut.wbl6) v(xdut.wbl7) v(xdut.wbl8) v(xdut.wbl9) v(xdut.wbl10) v(xdut.wbl11) v(xdut.wbl12) v(xdut.wbl13) v(xdut.wbl14) v(xdut.wbl15) v(xdut.wblb0) v(xdut.wblb1) v(xdut.wblb2) v(xdut.wblb3) v(xdut.wblb4) v(xdut.wblb5) v(xdut.wblb6) v(xdut.wblb7) v(xdut.wblb8) v(xdut.wblb9) v(xdut.wblb10) v(xdut.wblb11) v(xdut.wblb12) v(xdut.wblb13) v(xdut.wblb14) v(xdut.wblb15)

print clk_to_rwl clk_to_wwl clk_to_wordline precharge_gap wden_open_gap wer_to_wlen ar_to_wlen wden_release_gap latch_open_gap predecode_gap se_margin wbl_droop wbl_low errors
echo "clk_to_rwl_ns = $&clk_to_rwl"
echo "clk_to_wwl_ns = $&clk_to_wwl"
echo "clk_to_wordline_ns = $&clk_to_wordline"
echo "precharge_gap_ns = $&precharge_gap"
echo "wden_open_gap_ns = $&wden_open_gap"
echo "wer_to_wlen_ns = $&wer_to_wlen"
echo "ar_to_wlen_ns = $&ar_to_wlen"
echo "wden_release_gap_ns = $&wden_release_gap"
echo "latch_open_gap_ns = $&latch_open_gap"
echo "predecode_gap_ns = $&predecode_gap"
echo "se_margin_ns = $&se_margin"
echo "wbl_droop_mv = $&wbl_droop"
echo "wbl_min_v = $&wbl_low"
echo "control_errors = $&errors"
.endc
.end
