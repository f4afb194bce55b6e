control: wordline enable against the decoded address, write from row 0 to row 15 and back
.param vdd=1.8
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/replica.spice

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* CLK rises at 5, 15 and 25 ns. Every address bit changes between the first and second write, and back.
Vclk clk_source 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
Va a_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
Xclk clk_source 0 0 vio vio clk sky130_fd_sc_hd__buf_4
Xa a_source 0 0 vio vio a sky130_fd_sc_hd__buf_4
Xwe vio 0 0 vio vio we sky130_fd_sc_hd__buf_2
Xre 0 0 0 vio vio re sky130_fd_sc_hd__buf_2
Xd 0 0 0 vio vio dlow sky130_fd_sc_hd__buf_2

Xcontrol clk we re a a a a dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 wlen wer rer pchb wden se vdd 0 control
Xdecoder ar0 ar1 ar2 ar3 wlen wer rer wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 row_decoder

* loads: wordlines of 16 cells with their wire, 16 precharge gates, 16 write drivers, 16 sense latches
Cwwl0 wwl0 0 31f
Crwl0 rwl0 0 31f
Cwwl1 wwl1 0 31f
Crwl1 rwl1 0 31f
Cwwl2 wwl2 0 31f
Crwl2 rwl2 0 31f
Cwwl3 wwl3 0 31f
Crwl3 rwl3 0 31f
Cwwl4 wwl4 0 31f
Crwl4 rwl4 0 31f
Cwwl5 wwl5 0 31f
Crwl5 rwl5 0 31f
Cwwl6 wwl6 0 31f
Crwl6 rwl6 0 31f
Cwwl7 wwl7 0 31f
Crwl7 rwl7 0 31f
Cwwl8 wwl8 0 31f
Crwl8 rwl8 0 31f
Cwwl9 wwl9 0 31f
Crwl9 rwl9 0 31f
Cwwl10 wwl10 0 31f
Crwl10 rwl10 0 31f
Cwwl11 wwl11 0 31f
Crwl11 rwl11 0 31f
Cwwl12 wwl12 0 31f
Crwl12 rwl12 0 31f
Cwwl13 wwl13 0 31f
Crwl13 rwl13 0 31f
Cwwl14 wwl14 0 31f
Crwl14 rwl14 0 31f
Cwwl15 wwl15 0 31f
Crwl15 rwl15 0 31f
Cpchb pchb 0 25f
Cwden wden 0 120f
Cse se 0 50f
Cdr0 dr0 0 5f

.csparam vsup={vdd}

.control
option klu
tran 10p 30n
let half = vsup/2

* second write: the predecoded address, WLEN and the new row against CLK, and the old row's peak
meas tran clk_edge when v(clk)=$&half rise=2
meas tran predecoded_a when v(xdecoder.pa3)=$&half rise=1
meas tran predecoded_b when v(xdecoder.pb3)=$&half rise=1
meas tran enabled when v(wlen)=$&half rise=2
meas tran new_row when v(wwl15)=$&half rise=1
meas tran old_row_peak max v(wwl0) from=15n to=20n
let predecode_ns = (max(predecoded_a, predecoded_b) - clk_edge) * 1e9
let clk_to_wlen_ns = (enabled - clk_edge) * 1e9
let wlen_margin_ns = clk_to_wlen_ns - predecode_ns
let clk_to_wwl_ns = (new_row - clk_edge) * 1e9
let old_row_glitch_mv = old_row_peak * 1e3
print predecode_ns clk_to_wlen_ns wlen_margin_ns clk_to_wwl_ns old_row_glitch_mv
.endc
.end
