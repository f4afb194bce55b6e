read_sense: sense delay from the RBL trip to Q on a 16-cell RBL, extracted leaf and cells
.param vdd=1.8 tread=0.3n
.csparam vsup={vdd} topen={tread}

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* inputs through kit buffers: SE held high so the latch is open, and the RWL of cell 0
Vse se_in 0 {vdd}
Vrwl rwl_in 0 pwl(0 0 {tread} 0 {tread+100p} {vdd})
Xbse se_in 0 0 vio vio se sky130_fd_sc_hd__buf_2
Xbrwl rwl_in 0 0 vio vio rwl sky130_fd_sc_hd__buf_2

* sense on RBL, Q loading a kit register
Xsense rbl se q 0 so_sense vdd 0 read_sense
Xqreg 0 q 0 0 vio vio qreg sky130_fd_sc_hd__dfxtp_1

* 16 cells on RBL, each storing 1; cell 0 is read and its stack pulls RBL down
Xcell0 0 rwl vdd vdd rbl q0 qb0 vdd 0 bitcell8t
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

* spare sense with its RBL forced, swept for its switching threshold
Vtrip tripin 0 {vdd}
Xtrip tripin vdd tripq 0 so_trip vdd 0 read_sense

.ic v(rbl)={vdd} v(so_sense)=0 v(xsense.lb)={vdd} v(xsense.lf)=0 v(q)=0
.ic v(q0)={vdd} v(qb0)=0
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
* threshold of the RBL inverter: where its output crosses its input
dc Vtrip 0.2 1.6 1m
let gap = v(so_trip) - v(tripin)
meas dc trip find v(tripin) when gap=0
let tripratio = trip/vsup
set trip_v = "$&trip"
set trip_ratio = "$&tripratio"

save v(rwl) v(rbl) v(q) v(so_sense) v(xsense.lb) v(xsense.lf) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)
tran 5p 3n
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup

* cells and latch when RWL starts to rise, each within 10% of the rail it was set to
let k = 0
while time[k] lt topen
  let k = k + 1
end
let last = length(time) - 1
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xsense.lb rbl
  let before = v($node)[k]
  let after = v($node)[last]
  if before lt high
    echo "Error: $node is at $&before V before the read, not at VDD"
  end
end
foreach node qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 xsense.lf so_sense q
  let before = v($node)[k]
  if before gt low
    echo "Error: $node is at $&before V before the read, not at 0"
  end
end

* the read of a 1 must leave Q high and the cells as they were
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q
  let after = v($node)[last]
  if after lt high
    echo "Error: $node is at $&after V after the read, not at VDD"
  end
end
foreach node qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
  let after = v($node)[last]
  if after gt low
    echo "Error: $node is at $&after V after the read, not at 0"
  end
end

meas tran trbl when v(rbl)=$trip_v fall=1
meas tran tq when v(q)=$&half rise=1
let sense = (tq - trbl)*1e9
echo "sense_ns = $&sense"
echo "trip_v = $trip_v"
echo "trip_ratio = $trip_ratio"
.endc
.end
