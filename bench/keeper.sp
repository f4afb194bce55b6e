keeper: read bitline held by the read_sense keeper while CLK stays high in a read of a 0
.param vdd=1.8
.csparam vsup={vdd}

Vdd vdd 0 {vdd}

* selected cell storing 0, so its read stack is off and only the keeper holds RBL
Xread 0 vdd vdd vdd rbl qread qbread vdd 0 bitcell8t

* the other 15 cells store 1 with RWL low, the read stacks that leak most
Xcell1 0 0 vdd vdd rbl q1 qb1 vdd 0 bitcell8t
Xcell2 0 0 vdd vdd rbl q2 qb2 vdd 0 bitcell8t
Xcell3 0 0 vdd vdd rbl q3 qb3 vdd 0 bitcell8t
Xcell4 0 0 vdd vdd rbl q4 qb4 vdd 0 bitcell8t
Xcell5 0 0 vdd vdd rbl q5 qb5 vdd 0 bitcell8t
Xcell6 0 0 vdd vdd rbl q6 qb6 vdd 0 bitcell8t
Xcell7 0 0 vdd vdd rbl q7 qb7 vdd 0 bitcell8t
Xcell8 0 0 vdd vdd rbl q8 qb8 vdd 0 bitcell8t
Xcell9 0 0 vdd vdd rbl q9 qb9 vdd 0 bitcell8t
Xcell10 0 0 vdd vdd rbl q10 qb10 vdd 0 bitcell8t
Xcell11 0 0 vdd vdd rbl q11 qb11 vdd 0 bitcell8t
Xcell12 0 0 vdd vdd rbl q12 qb12 vdd 0 bitcell8t
Xcell13 0 0 vdd vdd rbl q13 qb13 vdd 0 bitcell8t
Xcell14 0 0 vdd vdd rbl q14 qb14 vdd 0 bitcell8t
Xcell15 0 0 vdd vdd rbl q15 qb15 vdd 0 bitcell8t

* precharge off and the latch open, as in the high phase of a read
Xprecharge vdd rbl vdd vdd vdd rbl_precharge
Xsense rbl vdd out 0 so_sense vdd 0 read_sense
Xload 0 out 0 0 vdd vdd qreg sky130_fd_sc_hd__dfxtp_1

.ic v(rbl)={vdd} v(so_sense)=0 v(qread)=0 v(qbread)={vdd}
.ic v(q1)={vdd} v(qb1)=0
.ic v(q2)={vdd} v(qb2)=0
.ic v(q3)={vdd} v(qb3)=0
.ic v(q4)={vdd} v(qb4)=0
.ic v(q5)={vdd} v(qb5)=0
.ic v(q6)={vdd} v(qb6)=0
.ic v(q7)={vdd} v(qb7)=0
.ic v(q8)={vdd} v(qb8)=0
.ic v(q9)={vdd} v(qb9)=0
.ic v(q10)={vdd} v(qb10)=0
.ic v(q11)={vdd} v(qb11)=0
.ic v(q12)={vdd} v(qb12)=0
.ic v(q13)={vdd} v(qb13)=0
.ic v(q14)={vdd} v(qb14)=0
.ic v(q15)={vdd} v(qb15)=0

.control
option klu
set filetype=ascii
save v(rbl) v(qread) v(qbread) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)
tran 0.2n 200n

* stored nodes at the end, each within 10% of its rail
let high = 0.9*vsup
let low = 0.1*vsup
let last = length(time) - 1
foreach node q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qbread
  let level = v($node)[last]
  if level lt high
    echo "Error: $node is at $&level V, not at VDD"
  end
end
foreach node qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qread
  let level = v($node)[last]
  if level gt low
    echo "Error: $node is at $&level V, not at 0"
  end
end

* droop at the end, and its drift over the last 100 ns
meas tran rblend find v(rbl) at=200n
meas tran rblmid find v(rbl) at=100n
let droop = (vsup - rblend)*1e3
let drift = (rblmid - rblend)*1e3*10
echo "rbl_droop_mv = $&droop"
echo "rbl_drift_mv_per_us = $&drift"
.endc
.end
