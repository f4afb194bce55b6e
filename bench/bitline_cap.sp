bitline_cap: RBL7 and WBL7 of the extracted core against a column of 16 tiled extracted cells
.param vdd=1.8 stored=1
.csparam vsup={vdd}

* Each line is ramped from VDD to 0 by its own source while every other line stays held, and the
* charge it gives up over VDD is its capacitance. RBL falls first, then WBL once RBL has settled at 0.
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vrbl_core rbl_core 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Vrbl_tile rbl_tile 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Vwbl_core wbl_core 0 pwl(0 {vdd} 4n {vdd} 5n 0)
Vwbl_tile wbl_tile 0 pwl(0 {vdd} 4n {vdd} 5n 0)

* core: wordlines low, column 7's RBL and WBL on the ramps, every other bitline and DRBL held at VDD
Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high high high high high high
+ high wbl_core high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high rbl_core high high high high
+ high high high high 0 0 high vdd 0 array16x16

* The tiled column is 16 bitcell8t alone, as the benches tile them. The core's lines also carry
* the dummy row's cell and a stub through the bottom rail, which the core's figures include and the
* tiled ones do not. They make up most of the difference, about 2.5% of either line at tt.
Xtile0 0 0 wbl_tile high rbl_tile q0 qb0 vdd 0 bitcell8t
Xtile1 0 0 wbl_tile high rbl_tile q1 qb1 vdd 0 bitcell8t
Xtile2 0 0 wbl_tile high rbl_tile q2 qb2 vdd 0 bitcell8t
Xtile3 0 0 wbl_tile high rbl_tile q3 qb3 vdd 0 bitcell8t
Xtile4 0 0 wbl_tile high rbl_tile q4 qb4 vdd 0 bitcell8t
Xtile5 0 0 wbl_tile high rbl_tile q5 qb5 vdd 0 bitcell8t
Xtile6 0 0 wbl_tile high rbl_tile q6 qb6 vdd 0 bitcell8t
Xtile7 0 0 wbl_tile high rbl_tile q7 qb7 vdd 0 bitcell8t
Xtile8 0 0 wbl_tile high rbl_tile q8 qb8 vdd 0 bitcell8t
Xtile9 0 0 wbl_tile high rbl_tile q9 qb9 vdd 0 bitcell8t
Xtile10 0 0 wbl_tile high rbl_tile q10 qb10 vdd 0 bitcell8t
Xtile11 0 0 wbl_tile high rbl_tile q11 qb11 vdd 0 bitcell8t
Xtile12 0 0 wbl_tile high rbl_tile q12 qb12 vdd 0 bitcell8t
Xtile13 0 0 wbl_tile high rbl_tile q13 qb13 vdd 0 bitcell8t
Xtile14 0 0 wbl_tile high rbl_tile q14 qb14 vdd 0 bitcell8t
Xtile15 0 0 wbl_tile high rbl_tile q15 qb15 vdd 0 bitcell8t

* every cell stores 1
.include ../spice/states/leakage.ic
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
option klu
set filetype=ascii
save i(vrbl_core) i(vrbl_tile) i(vwbl_core) i(vwbl_tile) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xarray.q_0_7) v(xarray.q_1_7) v(xarray.q_2_7) v(xarray.q_3_7) v(xarray.q_4_7) v(xarray.q_5_7) v(xarray.q_6_7) v(xarray.q_7_7) v(xarray.q_8_7) v(xarray.q_9_7) v(xarray.q_10_7) v(xarray.q_11_7) v(xarray.q_12_7) v(xarray.q_13_7) v(xarray.q_14_7) v(xarray.q_15_7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) v(xarray.qb_0_7) v(xarray.qb_1_7) v(xarray.qb_2_7) v(xarray.qb_3_7) v(xarray.qb_4_7) v(xarray.qb_5_7) v(xarray.qb_6_7) v(xarray.qb_7_7) v(xarray.qb_8_7) v(xarray.qb_9_7) v(xarray.qb_10_7) v(xarray.qb_11_7) v(xarray.qb_12_7) v(xarray.qb_13_7) v(xarray.qb_14_7) v(xarray.qb_15_7)
tran 10p 7n

meas tran rbl_core_charge integ i(vrbl_core) from=0.5n to=3.5n
meas tran rbl_tiled_charge integ i(vrbl_tile) from=0.5n to=3.5n
meas tran wbl_core_charge integ i(vwbl_core) from=3.5n to=7n
meas tran wbl_tiled_charge integ i(vwbl_tile) from=3.5n to=7n
let rbl_core = 1e15*abs(rbl_core_charge)/vsup
let rbl_tiled = 1e15*abs(rbl_tiled_charge)/vsup
let wbl_core = 1e15*abs(wbl_core_charge)/vsup
let wbl_tiled = 1e15*abs(wbl_tiled_charge)/vsup
let rbl_mismatch = 100*abs(rbl_core - rbl_tiled)/rbl_tiled
let wbl_mismatch = 100*abs(wbl_core - wbl_tiled)/wbl_tiled
echo "rbl_core_ff = $&rbl_core"
echo "rbl_tiled_ff = $&rbl_tiled"
echo "wbl_core_ff = $&wbl_core"
echo "wbl_tiled_ff = $&wbl_tiled"
echo "rbl_mismatch_pct = $&rbl_mismatch"
echo "wbl_mismatch_pct = $&wbl_mismatch"

* column 7's cells and the tiled ones still hold their 1 at the end
let high = 0.9*vsup
let low = 0.1*vsup
let last = length(time) - 1
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xarray.q_0_7 xarray.q_1_7 xarray.q_2_7 xarray.q_3_7 xarray.q_4_7 xarray.q_5_7 xarray.q_6_7 xarray.q_7_7 xarray.q_8_7 xarray.q_9_7 xarray.q_10_7 xarray.q_11_7 xarray.q_12_7 xarray.q_13_7 xarray.q_14_7 xarray.q_15_7
  let level = v($node)[last]
  if level lt high
    echo "Error: $node is at $&level V, not at VDD"
  end
end
foreach node qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 xarray.qb_0_7 xarray.qb_1_7 xarray.qb_2_7 xarray.qb_3_7 xarray.qb_4_7 xarray.qb_5_7 xarray.qb_6_7 xarray.qb_7_7 xarray.qb_8_7 xarray.qb_9_7 xarray.qb_10_7 xarray.qb_11_7 xarray.qb_12_7 xarray.qb_13_7 xarray.qb_14_7 xarray.qb_15_7
  let level = v($node)[last]
  if level gt low
    echo "Error: $node is at $&level V, not at 0"
  end
end
.endc
.end
