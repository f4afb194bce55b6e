rbl_precharge: 16-cell read bitline restored from 0 V by the extracted precharge leaf
.param vdd=1.8 tedge=0.5n
.csparam vsup={vdd} tfall={tedge}

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* PCHB falls through a kit buffer, which also drives the gates of the other 15 columns' precharge
* devices; their bitlines stay high, as in a column that reads a 0
Vpchb pchb_in 0 pwl(0 {vdd} {tedge} {vdd} {tedge+100p} 0)
Xbuf pchb_in 0 0 vio vio pchb sky130_fd_sc_hd__buf_2
Xprecharge pchb rbl vdd vdd vdd rbl_precharge
Xother1 pchb vdd vdd vdd vdd rbl_precharge
Xother2 pchb vdd vdd vdd vdd rbl_precharge
Xother3 pchb vdd vdd vdd vdd rbl_precharge
Xother4 pchb vdd vdd vdd vdd rbl_precharge
Xother5 pchb vdd vdd vdd vdd rbl_precharge
Xother6 pchb vdd vdd vdd vdd rbl_precharge
Xother7 pchb vdd vdd vdd vdd rbl_precharge
Xother8 pchb vdd vdd vdd vdd rbl_precharge
Xother9 pchb vdd vdd vdd vdd rbl_precharge
Xother10 pchb vdd vdd vdd vdd rbl_precharge
Xother11 pchb vdd vdd vdd vdd rbl_precharge
Xother12 pchb vdd vdd vdd vdd rbl_precharge
Xother13 pchb vdd vdd vdd vdd rbl_precharge
Xother14 pchb vdd vdd vdd vdd rbl_precharge
Xother15 pchb vdd vdd vdd vdd rbl_precharge

* 16 cells on RBL, each storing 1 with both wordlines low, the read stacks that leak most
Xcell0 0 0 vdd vdd rbl q0 qb0 vdd 0 bitcell8t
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

.ic v(rbl)=0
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
save v(pchb) v(rbl) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)
tran 5p 3n
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup

* stored nodes and the bitline just before PCHB falls, and the cells again at the end
let k = 0
while time[k] lt tfall
  let k = k + 1
end
let last = length(time) - 1
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
  let before = v($node)[k]
  let after = v($node)[last]
  if before lt high
    echo "Error: $node is at $&before V before the precharge, not at VDD"
  end
  if after lt high
    echo "Error: $node is at $&after V after the precharge, not at VDD"
  end
end
foreach node qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
  let before = v($node)[k]
  let after = v($node)[last]
  if before gt low
    echo "Error: $node is at $&before V before the precharge, not at 0"
  end
  if after gt low
    echo "Error: $node is at $&after V after the precharge, not at 0"
  end
end
let before = v(rbl)[k]
if before gt low
  echo "Error: RBL is at $&before V before the precharge, not at 0"
end

meas tran tpchb when v(pchb)=$&half fall=1
meas tran trbl when v(rbl)=$&high rise=1
let precharge = (trbl - tpchb)*1e9
echo "precharge_ns = $&precharge"
.endc
.end
