write_driver: fall of a 16-cell WBL through the extracted write driver, D low before WDEN
.param vdd=1.8 tdata=0.2n tenable=0.6n
.csparam vsup={vdd} topen={tenable}

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* inputs through kit buffers; WDEN also drives the other 15 columns' drivers, which write a 1
* into their own unloaded bitlines
Vdata data_in 0 pwl(0 {vdd} {tdata} {vdd} {tdata+100p} 0)
Vwden wden_in 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
Vwwl wwl_in 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
Xbdata data_in 0 0 vio vio data sky130_fd_sc_hd__buf_2
Xbwden wden_in 0 0 vio vio wden sky130_fd_sc_hd__buf_4
Xbwwl wwl_in 0 0 vio vio wwl sky130_fd_sc_hd__buf_2
Xdriver data wden wbl wblb vdd vdd 0 write_driver
Xother1 vdd wden wblo1 wblbo1 vdd vdd 0 write_driver
Xother2 vdd wden wblo2 wblbo2 vdd vdd 0 write_driver
Xother3 vdd wden wblo3 wblbo3 vdd vdd 0 write_driver
Xother4 vdd wden wblo4 wblbo4 vdd vdd 0 write_driver
Xother5 vdd wden wblo5 wblbo5 vdd vdd 0 write_driver
Xother6 vdd wden wblo6 wblbo6 vdd vdd 0 write_driver
Xother7 vdd wden wblo7 wblbo7 vdd vdd 0 write_driver
Xother8 vdd wden wblo8 wblbo8 vdd vdd 0 write_driver
Xother9 vdd wden wblo9 wblbo9 vdd vdd 0 write_driver
Xother10 vdd wden wblo10 wblbo10 vdd vdd 0 write_driver
Xother11 vdd wden wblo11 wblbo11 vdd vdd 0 write_driver
Xother12 vdd wden wblo12 wblbo12 vdd vdd 0 write_driver
Xother13 vdd wden wblo13 wblbo13 vdd vdd 0 write_driver
Xother14 vdd wden wblo14 wblbo14 vdd vdd 0 write_driver
Xother15 vdd wden wblo15 wblbo15 vdd vdd 0 write_driver

* 16 cells on the bitline pair: cell 0 holds 1 and is written with 0 as its wordline rises with
* WDEN, so its pull-up fights the falling WBL; the other 15 hold 1 with their wordlines low
Xcell0 wwl 0 wbl wblb vdd q0 qb0 vdd 0 bitcell8t
Xcell1 0 0 wbl wblb vdd q1 qb1 vdd 0 bitcell8t
Xcell2 0 0 wbl wblb vdd q2 qb2 vdd 0 bitcell8t
Xcell3 0 0 wbl wblb vdd q3 qb3 vdd 0 bitcell8t
Xcell4 0 0 wbl wblb vdd q4 qb4 vdd 0 bitcell8t
Xcell5 0 0 wbl wblb vdd q5 qb5 vdd 0 bitcell8t
Xcell6 0 0 wbl wblb vdd q6 qb6 vdd 0 bitcell8t
Xcell7 0 0 wbl wblb vdd q7 qb7 vdd 0 bitcell8t
Xcell8 0 0 wbl wblb vdd q8 qb8 vdd 0 bitcell8t
Xcell9 0 0 wbl wblb vdd q9 qb9 vdd 0 bitcell8t
Xcell10 0 0 wbl wblb vdd q10 qb10 vdd 0 bitcell8t
Xcell11 0 0 wbl wblb vdd q11 qb11 vdd 0 bitcell8t
Xcell12 0 0 wbl wblb vdd q12 qb12 vdd 0 bitcell8t
Xcell13 0 0 wbl wblb vdd q13 qb13 vdd 0 bitcell8t
Xcell14 0 0 wbl wblb vdd q14 qb14 vdd 0 bitcell8t
Xcell15 0 0 wbl wblb vdd q15 qb15 vdd 0 bitcell8t

.ic v(wbl)={vdd} v(wblb)={vdd} v(q0)={vdd} v(qb0)=0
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
save v(data) v(wden) v(wbl) v(wblb) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)
tran 5p 3n
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup

* stored nodes when WDEN starts to rise, and at the end: the 15 unselected cells keep their 1,
* cell 0 must have flipped
let k = 0
while time[k] lt topen
  let k = k + 1
end
let last = length(time) - 1
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
  let before = v($node)[k]
  if before lt high
    echo "Error: $node is at $&before V before the write, not at VDD"
  end
end
foreach node qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
  let before = v($node)[k]
  if before gt low
    echo "Error: $node is at $&before V before the write, not at 0"
  end
end
foreach node q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qb0
  let after = v($node)[last]
  if after lt high
    echo "Error: $node is at $&after V after the write, not at VDD"
  end
end
foreach node qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 q0
  let after = v($node)[last]
  if after gt low
    echo "Error: $node is at $&after V after the write, not at 0"
  end
end
let before = v(data)[k]
if before gt low
  echo "Error: D is at $&before V when WDEN rises, not at 0"
end

meas tran twden when v(wden)=$&half rise=1
meas tran twbl when v(wbl)=$&low fall=1
let fall = (twbl - twden)*1e9
echo "wbl_fall_ns = $&fall"
.endc
.end
