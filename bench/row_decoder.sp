row_decoder: every address written and read, one wordline at a time
.param vdd=1.8
.include ../spice/row_decoder.spice

* supplies
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* clock and wordline enable
* WLEN rises 1 ns after CLK, standing in for the decoder-replica delay, and falls with it.
Vclk clk_in 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0 42n 0 42.1n {vdd} 47n {vdd} 47.1n 0 52n 0 52.1n {vdd} 57n {vdd} 57.1n 0 62n 0 62.1n {vdd} 67n {vdd} 67.1n 0 72n 0 72.1n {vdd} 77n {vdd} 77.1n 0 82n 0 82.1n {vdd} 87n {vdd} 87.1n 0 92n 0 92.1n {vdd} 97n {vdd} 97.1n 0 102n 0 102.1n {vdd} 107n {vdd} 107.1n 0 112n 0 112.1n {vdd} 117n {vdd} 117.1n 0 122n 0 122.1n {vdd} 127n {vdd} 127.1n 0 132n 0 132.1n {vdd} 137n {vdd} 137.1n 0 142n 0 142.1n {vdd} 147n {vdd} 147.1n 0 152n 0 152.1n {vdd} 157n {vdd} 157.1n 0 162n 0 162.1n {vdd} 167n {vdd} 167.1n 0 172n 0 172.1n {vdd} 177n {vdd} 177.1n 0 182n 0 182.1n {vdd} 187n {vdd} 187.1n 0 192n 0 192.1n {vdd} 197n {vdd} 197.1n 0 202n 0 202.1n {vdd} 207n {vdd} 207.1n 0 212n 0 212.1n {vdd} 217n {vdd} 217.1n 0 222n 0 222.1n {vdd} 227n {vdd} 227.1n 0 232n 0 232.1n {vdd} 237n {vdd} 237.1n 0 242n 0 242.1n {vdd} 247n {vdd} 247.1n 0 252n 0 252.1n {vdd} 257n {vdd} 257.1n 0 262n 0 262.1n {vdd} 267n {vdd} 267.1n 0 272n 0 272.1n {vdd} 277n {vdd} 277.1n 0 282n 0 282.1n {vdd} 287n {vdd} 287.1n 0 292n 0 292.1n {vdd} 297n {vdd} 297.1n 0 302n 0 302.1n {vdd} 307n {vdd} 307.1n 0 312n 0 312.1n {vdd} 317n {vdd} 317.1n 0 322n 0 322.1n {vdd} 327n {vdd} 327.1n 0 332n 0 332.1n {vdd} 337n {vdd} 337.1n 0 342n 0 342.1n {vdd} 347n {vdd} 347.1n 0 352n 0 352.1n {vdd} 357n {vdd} 357.1n 0)
Vwlen wlen_in 0 pwl(0 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0 13n 0 13.1n {vdd} 17n {vdd} 17.1n 0 23n 0 23.1n {vdd} 27n {vdd} 27.1n 0 33n 0 33.1n {vdd} 37n {vdd} 37.1n 0 43n 0 43.1n {vdd} 47n {vdd} 47.1n 0 53n 0 53.1n {vdd} 57n {vdd} 57.1n 0 63n 0 63.1n {vdd} 67n {vdd} 67.1n 0 73n 0 73.1n {vdd} 77n {vdd} 77.1n 0 83n 0 83.1n {vdd} 87n {vdd} 87.1n 0 93n 0 93.1n {vdd} 97n {vdd} 97.1n 0 103n 0 103.1n {vdd} 107n {vdd} 107.1n 0 113n 0 113.1n {vdd} 117n {vdd} 117.1n 0 123n 0 123.1n {vdd} 127n {vdd} 127.1n 0 133n 0 133.1n {vdd} 137n {vdd} 137.1n 0 143n 0 143.1n {vdd} 147n {vdd} 147.1n 0 153n 0 153.1n {vdd} 157n {vdd} 157.1n 0 163n 0 163.1n {vdd} 167n {vdd} 167.1n 0 173n 0 173.1n {vdd} 177n {vdd} 177.1n 0 183n 0 183.1n {vdd} 187n {vdd} 187.1n 0 193n 0 193.1n {vdd} 197n {vdd} 197.1n 0 203n 0 203.1n {vdd} 207n {vdd} 207.1n 0 213n 0 213.1n {vdd} 217n {vdd} 217.1n 0 223n 0 223.1n {vdd} 227n {vdd} 227.1n 0 233n 0 233.1n {vdd} 237n {vdd} 237.1n 0 243n 0 243.1n {vdd} 247n {vdd} 247.1n 0 253n 0 253.1n {vdd} 257n {vdd} 257.1n 0 263n 0 263.1n {vdd} 267n {vdd} 267.1n 0 273n 0 273.1n {vdd} 277n {vdd} 277.1n 0 283n 0 283.1n {vdd} 287n {vdd} 287.1n 0 293n 0 293.1n {vdd} 297n {vdd} 297.1n 0 303n 0 303.1n {vdd} 307n {vdd} 307.1n 0 313n 0 313.1n {vdd} 317n {vdd} 317.1n 0 323n 0 323.1n {vdd} 327n {vdd} 327.1n 0 333n 0 333.1n {vdd} 337n {vdd} 337.1n 0 343n 0 343.1n {vdd} 347n {vdd} 347.1n 0 353n 0 353.1n {vdd} 357n {vdd} 357.1n 0)
Xbclk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Xbwlen wlen_in 0 0 vio vio wlen sky130_fd_sc_hd__buf_2

* inputs, changed 2 ns before each rising edge
Vwe we_in 0 pwl(0 {vdd} 160n {vdd} 160.1n 0 320n 0 320.1n {vdd} 340n {vdd} 340.1n 0)
Vre re_in 0 pwl(0 0 160n 0 160.1n {vdd} 340n {vdd} 340.1n 0 350n 0 350.1n {vdd})
Va0 a0_in 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0 220n 0 220.1n {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 340n 0 340.1n {vdd})
Va1 a1_in 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0 200n 0 200.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0 330n 0 330.1n {vdd})
Va2 a2_in 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 120n 0 120.1n {vdd} 200n {vdd} 200.1n 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0)
Va3 a3_in 0 pwl(0 0 80n 0 80.1n {vdd} 240n {vdd} 240.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0)
Xbwe we_in 0 0 vio vio we_d sky130_fd_sc_hd__buf_2
Xbre re_in 0 0 vio vio re_d sky130_fd_sc_hd__buf_2
Xba0 a0_in 0 0 vio vio a0_d sky130_fd_sc_hd__buf_2
Xba1 a1_in 0 0 vio vio a1_d sky130_fd_sc_hd__buf_2
Xba2 a2_in 0 0 vio vio a2_d sky130_fd_sc_hd__buf_2
Xba3 a3_in 0 0 vio vio a3_d sky130_fd_sc_hd__buf_2

* input registers
Xrwe we_d clk we_q vdd 0 dff
Xrre re_d clk re_q vdd 0 dff
Xra0 a0_d clk a0_q vdd 0 dff
Xra1 a1_d clk a1_q vdd 0 dff
Xra2 a2_d clk a2_q vdd 0 dff
Xra3 a3_d clk a3_q vdd 0 dff

* decoder
Xdec a0_q a1_q a2_q a3_q wlen we_q re_q
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 row_decoder

* wordline loads
* Each row is lumped as 31 fF, its 16 wire segments (7.2 fF) and the gates of 32 pass gates (WWL) or 16 read devices (RWL).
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

.control
save v(vdd) v(clk) v(wlen) v(we_q) v(re_q) v(a0_q) v(a1_q) v(a2_q) v(a3_q) v(xdec.pa0) v(xdec.pa1) v(xdec.pa2) v(xdec.pa3) v(xdec.pb0) v(xdec.pb1) v(xdec.pb2) v(xdec.pb3)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
set filetype=ascii
tran 20p 360n
write row_decoder.raw
.endc
.end
