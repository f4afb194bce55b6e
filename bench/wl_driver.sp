wl_driver: read wordline rise of one row driver into a row of 16 bitcells, REN to the far-end cell
.param vdd=1.8
.csparam vsup={vdd}

Vdd vdd 0 {vdd}

* REN through a kit buffer; the row is selected (PA, PB and its tracks PA0, PB0 high), the other
* tracks are low and the write enable is off
Vren ren_in 0 pwl(0 0 1n 0 1.1n {vdd})
Xbuf ren_in 0 0 vdd vdd ren sky130_fd_sc_hd__buf_2
Xdut vdd vdd 0 ren wwl rwl vdd 0 0 0 vdd 0 0 0 vdd 0 wl_driver

* the row: 3 ohm of wordline per cell, as in bench/critical_array.spice
Rrwl_0 rwl rwl_0 3
Rwwl_0 wwl wwl_0 3
Rrwl_1 rwl_0 rwl_1 3
Rwwl_1 wwl_0 wwl_1 3
Rrwl_2 rwl_1 rwl_2 3
Rwwl_2 wwl_1 wwl_2 3
Rrwl_3 rwl_2 rwl_3 3
Rwwl_3 wwl_2 wwl_3 3
Rrwl_4 rwl_3 rwl_4 3
Rwwl_4 wwl_3 wwl_4 3
Rrwl_5 rwl_4 rwl_5 3
Rwwl_5 wwl_4 wwl_5 3
Rrwl_6 rwl_5 rwl_6 3
Rwwl_6 wwl_5 wwl_6 3
Rrwl_7 rwl_6 rwl_7 3
Rwwl_7 wwl_6 wwl_7 3
Rrwl_8 rwl_7 rwl_8 3
Rwwl_8 wwl_7 wwl_8 3
Rrwl_9 rwl_8 rwl_9 3
Rwwl_9 wwl_8 wwl_9 3
Rrwl_10 rwl_9 rwl_10 3
Rwwl_10 wwl_9 wwl_10 3
Rrwl_11 rwl_10 rwl_11 3
Rwwl_11 wwl_10 wwl_11 3
Rrwl_12 rwl_11 rwl_12 3
Rwwl_12 wwl_11 wwl_12 3
Rrwl_13 rwl_12 rwl_13 3
Rwwl_13 wwl_12 wwl_13 3
Rrwl_14 rwl_13 rwl_14 3
Rwwl_14 wwl_13 wwl_14 3
Rrwl_15 rwl_14 rwl_15 3
Rwwl_15 wwl_14 wwl_15 3

* Every cell stores a 1, so every read stack is on under its RWL gate, the heaviest load;
* bitlines are held high as precharged.
Xcell_0 wwl_0 rwl_0 vdd vdd vdd q_0 qb_0 vdd 0 bitcell8t
Xcell_1 wwl_1 rwl_1 vdd vdd vdd q_1 qb_1 vdd 0 bitcell8t
Xcell_2 wwl_2 rwl_2 vdd vdd vdd q_2 qb_2 vdd 0 bitcell8t
Xcell_3 wwl_3 rwl_3 vdd vdd vdd q_3 qb_3 vdd 0 bitcell8t
Xcell_4 wwl_4 rwl_4 vdd vdd vdd q_4 qb_4 vdd 0 bitcell8t
Xcell_5 wwl_5 rwl_5 vdd vdd vdd q_5 qb_5 vdd 0 bitcell8t
Xcell_6 wwl_6 rwl_6 vdd vdd vdd q_6 qb_6 vdd 0 bitcell8t
Xcell_7 wwl_7 rwl_7 vdd vdd vdd q_7 qb_7 vdd 0 bitcell8t
Xcell_8 wwl_8 rwl_8 vdd vdd vdd q_8 qb_8 vdd 0 bitcell8t
Xcell_9 wwl_9 rwl_9 vdd vdd vdd q_9 qb_9 vdd 0 bitcell8t
Xcell_10 wwl_10 rwl_10 vdd vdd vdd q_10 qb_10 vdd 0 bitcell8t
Xcell_11 wwl_11 rwl_11 vdd vdd vdd q_11 qb_11 vdd 0 bitcell8t
Xcell_12 wwl_12 rwl_12 vdd vdd vdd q_12 qb_12 vdd 0 bitcell8t
Xcell_13 wwl_13 rwl_13 vdd vdd vdd q_13 qb_13 vdd 0 bitcell8t
Xcell_14 wwl_14 rwl_14 vdd vdd vdd q_14 qb_14 vdd 0 bitcell8t
Xcell_15 wwl_15 rwl_15 vdd vdd vdd q_15 qb_15 vdd 0 bitcell8t
.ic v(q_0)={vdd} v(qb_0)=0
.ic v(q_1)={vdd} v(qb_1)=0
.ic v(q_2)={vdd} v(qb_2)=0
.ic v(q_3)={vdd} v(qb_3)=0
.ic v(q_4)={vdd} v(qb_4)=0
.ic v(q_5)={vdd} v(qb_5)=0
.ic v(q_6)={vdd} v(qb_6)=0
.ic v(q_7)={vdd} v(qb_7)=0
.ic v(q_8)={vdd} v(qb_8)=0
.ic v(q_9)={vdd} v(qb_9)=0
.ic v(q_10)={vdd} v(qb_10)=0
.ic v(q_11)={vdd} v(qb_11)=0
.ic v(q_12)={vdd} v(qb_12)=0
.ic v(q_13)={vdd} v(qb_13)=0
.ic v(q_14)={vdd} v(qb_14)=0
.ic v(q_15)={vdd} v(qb_15)=0

.control
save v(ren) v(rwl) v(rwl_15) v(q_0) v(qb_0) v(q_1) v(qb_1) v(q_2) v(qb_2) v(q_3) v(qb_3) v(q_4) v(qb_4) v(q_5) v(qb_5) v(q_6) v(qb_6) v(q_7) v(qb_7) v(q_8) v(qb_8) v(q_9) v(qb_9) v(q_10) v(qb_10) v(q_11) v(qb_11) v(q_12) v(qb_12) v(q_13) v(qb_13) v(q_14) v(qb_14) v(q_15) v(qb_15)
tran 5p 3n
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let errors = 0

* stored states when REN starts to rise, each within 10% of its rail
meas tran tcheck when v(ren)=$&low rise=1
let k = 0
while time[k] lt tcheck
  let k = k + 1
end
foreach node q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15
  let level = v($node)[k]
  if level lt high
    echo "Error: $node is at $&level V before the read, not at VDD"
    let errors = errors + 1
  end
end
foreach node qb_0 qb_1 qb_2 qb_3 qb_4 qb_5 qb_6 qb_7 qb_8 qb_9 qb_10 qb_11 qb_12 qb_13 qb_14 qb_15
  let level = v($node)[k]
  if level gt low
    echo "Error: $node is at $&level V before the read, not at 0"
    let errors = errors + 1
  end
end

* REN 50% to the far-end RWL at 90% of VDD
meas tran ren_mid when v(ren)=$&half rise=1
meas tran rwl_far when v(rwl_15)=$&high rise=1
let rwl_rise = (rwl_far - ren_mid)*1e9

* A bad stored state gives no figure, so the row fails instead of timing a wrong load.
print rwl_rise errors
if errors eq 0
  echo "rwl_rise_ns = $&rwl_rise"
end
.endc
.end
