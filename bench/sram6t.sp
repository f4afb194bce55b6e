sram6t: read SNM of one bitcell6t against a power-law oxide breakdown spot
.param vdd=1.8 rq=1m rqb=1T

* read-selected bias: wordline high, bitlines precharged and held at VDD
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Xcell wl bl blb q qb vdd 0 bitcell6t

* Forcing source, moved from Q to QB between the two sweeps. alterparam and reset keep the mismatch draw.
Vsweep sweep 0 0
Eforce force 0 sweep 0 {vdd}
Rq force q {rq}
Rqb force qb {rqb}

* Spot size K on a fixed grid: the current at VDD is 0.05 uA * 10^(n/12) at grid point n. v(size) carries K in A/V^5.
Vgrid grid 0 0
Bsize size 0 V = {0.05e-6/(vdd*vdd*vdd*vdd*vdd)} * pow(10, v(grid)/12)

* Six spots, gate to drain, p-source and n-source on the gate of each inverter; each is off until its
* enable source is altered to 1. pwr() in ngspice already keeps the sign, so the odd law is written out.
Vqb_drain qb_drain 0 0
Vqb_psource qb_psource 0 0
Vqb_nsource qb_nsource 0 0
Vq_drain q_drain 0 0
Vq_psource q_psource 0 0
Vq_nsource q_nsource 0 0
Bqb_drain qb q I = v(qb_drain) * v(size) * v(qb,q) * pow(abs(v(qb,q)), 4)
Bqb_psource qb vdd I = v(qb_psource) * v(size) * v(qb,vdd) * pow(abs(v(qb,vdd)), 4)
Bqb_nsource qb 0 I = v(qb_nsource) * v(size) * v(qb) * pow(abs(v(qb)), 4)
Bq_drain q qb I = v(q_drain) * v(size) * v(q,qb) * pow(abs(v(q,qb)), 4)
Bq_psource q vdd I = v(q_psource) * v(size) * v(q,vdd) * pow(abs(v(q,vdd)), 4)
Bq_nsource q 0 I = v(q_nsource) * v(size) * v(q) * pow(abs(v(q)), 4)

.control
set filetype=ascii

* Q forced
dc Vsweep 0 1 0.00625
write fresh_q.raw v(q) v(qb) v(vdd)
foreach spot qb_drain qb_psource qb_nsource q_drain q_psource q_nsource
  alter v{$spot} 1
  dc Vsweep 0 1 0.00625 Vgrid 0 72 1
  write {$spot}_q.raw v(q) v(qb) v(size)
  alter v{$spot} 0
end

* QB forced
alterparam rq=1T
alterparam rqb=1m
reset
dc Vsweep 0 1 0.00625
write fresh_qb.raw v(q) v(qb) v(vdd)
foreach spot qb_drain qb_psource qb_nsource q_drain q_psource q_nsource
  alter v{$spot} 1
  dc Vsweep 0 1 0.00625 Vgrid 0 72 1
  write {$spot}_qb.raw v(q) v(qb) v(size)
  alter v{$spot} 0
end
.endc
.end
