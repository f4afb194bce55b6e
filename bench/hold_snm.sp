hold_snm: butterfly of one bitcell8t in standby bias
.param vdd=1.8 rq=1m rqb=1T

* standby bias: wordlines low, bitlines high
Vdd vdd 0 {vdd}
Vwwl wwl 0 0
Vrwl rwl 0 0
Vwbl wbl 0 {vdd}
Vwblb wblb 0 {vdd}
Vrbl rbl 0 {vdd}
Xcell wwl rwl wbl wblb rbl q qb vdd 0 bitcell8t

* Forcing source, moved from Q to QB between the two sweeps. alterparam and reset keep the mismatch draw.
Vsweep sweep 0 0
Eforce force 0 sweep 0 {vdd}
Rq force q {rq}
Rqb force qb {rqb}

.control
set filetype=ascii
dc Vsweep 0 1 0.0025
write curve_q.raw v(q) v(qb)
alterparam rq=1T
alterparam rqb=1m
reset
dc Vsweep 0 1 0.0025
write curve_qb.raw v(q) v(qb)
.endc
.end
