write_flip_stuck: write_flip with the far-end cell's pass gates held off, which must fail
.param vdd=1.8

* supplies
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* stimuli through kit buffers
* The row is a checkerboard, so even columns hold 1 and odd columns 0 before the first write.
Vdeven deven_in 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 4.2n 0 4.3n {vdd})
Vdodd dodd_in 0 pwl(0 0 0.2n 0 0.3n {vdd} 4.2n {vdd} 4.3n 0)
Vwden wden_in 0 pwl(0 0 0.4n 0 0.5n {vdd} 3.7n {vdd} 3.8n 0 4.4n 0 4.5n {vdd} 7.7n {vdd} 7.8n 0)
Vwen wen_in 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.2n {vdd} 3.3n 0 5.0n 0 5.1n {vdd} 7.2n {vdd} 7.3n 0)
Xbwden wden_in 0 0 vio vio wden sky130_fd_sc_hd__buf_8
Xbwen wen_in 0 0 vio vio wen sky130_fd_sc_hd__buf_2
Xbd0 deven_in 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
Xbd1 dodd_in 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
Xbd2 deven_in 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
Xbd3 dodd_in 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
Xbd4 deven_in 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
Xbd5 dodd_in 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
Xbd6 deven_in 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
Xbd7 dodd_in 0 0 vio vio d7 sky130_fd_sc_hd__buf_2
Xbd8 deven_in 0 0 vio vio d8 sky130_fd_sc_hd__buf_2
Xbd9 dodd_in 0 0 vio vio d9 sky130_fd_sc_hd__buf_2
Xbd10 deven_in 0 0 vio vio d10 sky130_fd_sc_hd__buf_2
Xbd11 dodd_in 0 0 vio vio d11 sky130_fd_sc_hd__buf_2
Xbd12 deven_in 0 0 vio vio d12 sky130_fd_sc_hd__buf_2
Xbd13 dodd_in 0 0 vio vio d13 sky130_fd_sc_hd__buf_2
Xbd14 deven_in 0 0 vio vio d14 sky130_fd_sc_hd__buf_2
Xbd15 dodd_in 0 0 vio vio d15 sky130_fd_sc_hd__buf_2

* wordline driver at the near end of the row, row selected
Xwl vdd vdd wen 0 wwl_near rwl_near vdd 0 wl_driver

* write drivers at the near end of every column
Xwd0 d0 wden wbl0_n wblb0_n vdd 0 write_driver
Xwd1 d1 wden wbl1_n wblb1_n vdd 0 write_driver
Xwd2 d2 wden wbl2_n wblb2_n vdd 0 write_driver
Xwd3 d3 wden wbl3_n wblb3_n vdd 0 write_driver
Xwd4 d4 wden wbl4_n wblb4_n vdd 0 write_driver
Xwd5 d5 wden wbl5_n wblb5_n vdd 0 write_driver
Xwd6 d6 wden wbl6_n wblb6_n vdd 0 write_driver
Xwd7 d7 wden wbl7_n wblb7_n vdd 0 write_driver
Xwd8 d8 wden wbl8_n wblb8_n vdd 0 write_driver
Xwd9 d9 wden wbl9_n wblb9_n vdd 0 write_driver
Xwd10 d10 wden wbl10_n wblb10_n vdd 0 write_driver
Xwd11 d11 wden wbl11_n wblb11_n vdd 0 write_driver
Xwd12 d12 wden wbl12_n wblb12_n vdd 0 write_driver
Xwd13 d13 wden wbl13_n wblb13_n vdd 0 write_driver
Xwd14 d14 wden wbl14_n wblb14_n vdd 0 write_driver
Xwd15 d15 wden wbl15_n wblb15_n vdd 0 write_driver

* row wire, one segment per cell
Rwwl0 wwl_near wwl0 3
Cwwl0 wwl0 0 0.45f
Rwwl1 wwl0 wwl1 3
Cwwl1 wwl1 0 0.45f
Rwwl2 wwl1 wwl2 3
Cwwl2 wwl2 0 0.45f
Rwwl3 wwl2 wwl3 3
Cwwl3 wwl3 0 0.45f
Rwwl4 wwl3 wwl4 3
Cwwl4 wwl4 0 0.45f
Rwwl5 wwl4 wwl5 3
Cwwl5 wwl5 0 0.45f
Rwwl6 wwl5 wwl6 3
Cwwl6 wwl6 0 0.45f
Rwwl7 wwl6 wwl7 3
Cwwl7 wwl7 0 0.45f
Rwwl8 wwl7 wwl8 3
Cwwl8 wwl8 0 0.45f
Rwwl9 wwl8 wwl9 3
Cwwl9 wwl9 0 0.45f
Rwwl10 wwl9 wwl10 3
Cwwl10 wwl10 0 0.45f
Rwwl11 wwl10 wwl11 3
Cwwl11 wwl11 0 0.45f
Rwwl12 wwl11 wwl12 3
Cwwl12 wwl12 0 0.45f
Rwwl13 wwl12 wwl13 3
Cwwl13 wwl13 0 0.45f
Rwwl14 wwl13 wwl14 3
Cwwl14 wwl14 0 0.45f
Rwwl15 wwl14 wwl15 3
Cwwl15 wwl15 0 0.45f

* bitline wires, one segment per cell, with the written row at the far end
* Only the far column carries the 15 other cells of its column. The other columns see their wire alone.
Rwbl0_0 wbl0_n wbl0_0 2
Cwbl0_0 wbl0_0 0 0.3f
Rwbl0_1 wbl0_0 wbl0_1 2
Cwbl0_1 wbl0_1 0 0.3f
Rwbl0_2 wbl0_1 wbl0_2 2
Cwbl0_2 wbl0_2 0 0.3f
Rwbl0_3 wbl0_2 wbl0_3 2
Cwbl0_3 wbl0_3 0 0.3f
Rwbl0_4 wbl0_3 wbl0_4 2
Cwbl0_4 wbl0_4 0 0.3f
Rwbl0_5 wbl0_4 wbl0_5 2
Cwbl0_5 wbl0_5 0 0.3f
Rwbl0_6 wbl0_5 wbl0_6 2
Cwbl0_6 wbl0_6 0 0.3f
Rwbl0_7 wbl0_6 wbl0_7 2
Cwbl0_7 wbl0_7 0 0.3f
Rwbl0_8 wbl0_7 wbl0_8 2
Cwbl0_8 wbl0_8 0 0.3f
Rwbl0_9 wbl0_8 wbl0_9 2
Cwbl0_9 wbl0_9 0 0.3f
Rwbl0_10 wbl0_9 wbl0_10 2
Cwbl0_10 wbl0_10 0 0.3f
Rwbl0_11 wbl0_10 wbl0_11 2
Cwbl0_11 wbl0_11 0 0.3f
Rwbl0_12 wbl0_11 wbl0_12 2
Cwbl0_12 wbl0_12 0 0.3f
Rwbl0_13 wbl0_12 wbl0_13 2
Cwbl0_13 wbl0_13 0 0.3f
Rwbl0_14 wbl0_13 wbl0_14 2
Cwbl0_14 wbl0_14 0 0.3f
Rwbl0_15 wbl0_14 wbl0_15 2
Cwbl0_15 wbl0_15 0 0.3f
Rwblb0_0 wblb0_n wblb0_0 2
Cwblb0_0 wblb0_0 0 0.3f
Rwblb0_1 wblb0_0 wblb0_1 2
Cwblb0_1 wblb0_1 0 0.3f
Rwblb0_2 wblb0_1 wblb0_2 2
Cwblb0_2 wblb0_2 0 0.3f
Rwblb0_3 wblb0_2 wblb0_3 2
Cwblb0_3 wblb0_3 0 0.3f
Rwblb0_4 wblb0_3 wblb0_4 2
Cwblb0_4 wblb0_4 0 0.3f
Rwblb0_5 wblb0_4 wblb0_5 2
Cwblb0_5 wblb0_5 0 0.3f
Rwblb0_6 wblb0_5 wblb0_6 2
Cwblb0_6 wblb0_6 0 0.3f
Rwblb0_7 wblb0_6 wblb0_7 2
Cwblb0_7 wblb0_7 0 0.3f
Rwblb0_8 wblb0_7 wblb0_8 2
Cwblb0_8 wblb0_8 0 0.3f
Rwblb0_9 wblb0_8 wblb0_9 2
Cwblb0_9 wblb0_9 0 0.3f
Rwblb0_10 wblb0_9 wblb0_10 2
Cwblb0_10 wblb0_10 0 0.3f
Rwblb0_11 wblb0_10 wblb0_11 2
Cwblb0_11 wblb0_11 0 0.3f
Rwblb0_12 wblb0_11 wblb0_12 2
Cwblb0_12 wblb0_12 0 0.3f
Rwblb0_13 wblb0_12 wblb0_13 2
Cwblb0_13 wblb0_13 0 0.3f
Rwblb0_14 wblb0_13 wblb0_14 2
Cwblb0_14 wblb0_14 0 0.3f
Rwblb0_15 wblb0_14 wblb0_15 2
Cwblb0_15 wblb0_15 0 0.3f
Rwbl1_0 wbl1_n wbl1_0 2
Cwbl1_0 wbl1_0 0 0.3f
Rwbl1_1 wbl1_0 wbl1_1 2
Cwbl1_1 wbl1_1 0 0.3f
Rwbl1_2 wbl1_1 wbl1_2 2
Cwbl1_2 wbl1_2 0 0.3f
Rwbl1_3 wbl1_2 wbl1_3 2
Cwbl1_3 wbl1_3 0 0.3f
Rwbl1_4 wbl1_3 wbl1_4 2
Cwbl1_4 wbl1_4 0 0.3f
Rwbl1_5 wbl1_4 wbl1_5 2
Cwbl1_5 wbl1_5 0 0.3f
Rwbl1_6 wbl1_5 wbl1_6 2
Cwbl1_6 wbl1_6 0 0.3f
Rwbl1_7 wbl1_6 wbl1_7 2
Cwbl1_7 wbl1_7 0 0.3f
Rwbl1_8 wbl1_7 wbl1_8 2
Cwbl1_8 wbl1_8 0 0.3f
Rwbl1_9 wbl1_8 wbl1_9 2
Cwbl1_9 wbl1_9 0 0.3f
Rwbl1_10 wbl1_9 wbl1_10 2
Cwbl1_10 wbl1_10 0 0.3f
Rwbl1_11 wbl1_10 wbl1_11 2
Cwbl1_11 wbl1_11 0 0.3f
Rwbl1_12 wbl1_11 wbl1_12 2
Cwbl1_12 wbl1_12 0 0.3f
Rwbl1_13 wbl1_12 wbl1_13 2
Cwbl1_13 wbl1_13 0 0.3f
Rwbl1_14 wbl1_13 wbl1_14 2
Cwbl1_14 wbl1_14 0 0.3f
Rwbl1_15 wbl1_14 wbl1_15 2
Cwbl1_15 wbl1_15 0 0.3f
Rwblb1_0 wblb1_n wblb1_0 2
Cwblb1_0 wblb1_0 0 0.3f
Rwblb1_1 wblb1_0 wblb1_1 2
Cwblb1_1 wblb1_1 0 0.3f
Rwblb1_2 wblb1_1 wblb1_2 2
Cwblb1_2 wblb1_2 0 0.3f
Rwblb1_3 wblb1_2 wblb1_3 2
Cwblb1_3 wblb1_3 0 0.3f
Rwblb1_4 wblb1_3 wblb1_4 2
Cwblb1_4 wblb1_4 0 0.3f
Rwblb1_5 wblb1_4 wblb1_5 2
Cwblb1_5 wblb1_5 0 0.3f
Rwblb1_6 wblb1_5 wblb1_6 2
Cwblb1_6 wblb1_6 0 0.3f
Rwblb1_7 wblb1_6 wblb1_7 2
Cwblb1_7 wblb1_7 0 0.3f
Rwblb1_8 wblb1_7 wblb1_8 2
Cwblb1_8 wblb1_8 0 0.3f
Rwblb1_9 wblb1_8 wblb1_9 2
Cwblb1_9 wblb1_9 0 0.3f
Rwblb1_10 wblb1_9 wblb1_10 2
Cwblb1_10 wblb1_10 0 0.3f
Rwblb1_11 wblb1_10 wblb1_11 2
Cwblb1_11 wblb1_11 0 0.3f
Rwblb1_12 wblb1_11 wblb1_12 2
Cwblb1_12 wblb1_12 0 0.3f
Rwblb1_13 wblb1_12 wblb1_13 2
Cwblb1_13 wblb1_13 0 0.3f
Rwblb1_14 wblb1_13 wblb1_14 2
Cwblb1_14 wblb1_14 0 0.3f
Rwblb1_15 wblb1_14 wblb1_15 2
Cwblb1_15 wblb1_15 0 0.3f
Rwbl2_0 wbl2_n wbl2_0 2
Cwbl2_0 wbl2_0 0 0.3f
Rwbl2_1 wbl2_0 wbl2_1 2
Cwbl2_1 wbl2_1 0 0.3f
Rwbl2_2 wbl2_1 wbl2_2 2
Cwbl2_2 wbl2_2 0 0.3f
Rwbl2_3 wbl2_2 wbl2_3 2
Cwbl2_3 wbl2_3 0 0.3f
Rwbl2_4 wbl2_3 wbl2_4 2
Cwbl2_4 wbl2_4 0 0.3f
Rwbl2_5 wbl2_4 wbl2_5 2
Cwbl2_5 wbl2_5 0 0.3f
Rwbl2_6 wbl2_5 wbl2_6 2
Cwbl2_6 wbl2_6 0 0.3f
Rwbl2_7 wbl2_6 wbl2_7 2
Cwbl2_7 wbl2_7 0 0.3f
Rwbl2_8 wbl2_7 wbl2_8 2
Cwbl2_8 wbl2_8 0 0.3f
Rwbl2_9 wbl2_8 wbl2_9 2
Cwbl2_9 wbl2_9 0 0.3f
Rwbl2_10 wbl2_9 wbl2_10 2
Cwbl2_10 wbl2_10 0 0.3f
Rwbl2_11 wbl2_10 wbl2_11 2
Cwbl2_11 wbl2_11 0 0.3f
Rwbl2_12 wbl2_11 wbl2_12 2
Cwbl2_12 wbl2_12 0 0.3f
Rwbl2_13 wbl2_12 wbl2_13 2
Cwbl2_13 wbl2_13 0 0.3f
Rwbl2_14 wbl2_13 wbl2_14 2
Cwbl2_14 wbl2_14 0 0.3f
Rwbl2_15 wbl2_14 wbl2_15 2
Cwbl2_15 wbl2_15 0 0.3f
Rwblb2_0 wblb2_n wblb2_0 2
Cwblb2_0 wblb2_0 0 0.3f
Rwblb2_1 wblb2_0 wblb2_1 2
Cwblb2_1 wblb2_1 0 0.3f
Rwblb2_2 wblb2_1 wblb2_2 2
Cwblb2_2 wblb2_2 0 0.3f
Rwblb2_3 wblb2_2 wblb2_3 2
Cwblb2_3 wblb2_3 0 0.3f
Rwblb2_4 wblb2_3 wblb2_4 2
Cwblb2_4 wblb2_4 0 0.3f
Rwblb2_5 wblb2_4 wblb2_5 2
Cwblb2_5 wblb2_5 0 0.3f
Rwblb2_6 wblb2_5 wblb2_6 2
Cwblb2_6 wblb2_6 0 0.3f
Rwblb2_7 wblb2_6 wblb2_7 2
Cwblb2_7 wblb2_7 0 0.3f
Rwblb2_8 wblb2_7 wblb2_8 2
Cwblb2_8 wblb2_8 0 0.3f
Rwblb2_9 wblb2_8 wblb2_9 2
Cwblb2_9 wblb2_9 0 0.3f
Rwblb2_10 wblb2_9 wblb2_10 2
Cwblb2_10 wblb2_10 0 0.3f
Rwblb2_11 wblb2_10 wblb2_11 2
Cwblb2_11 wblb2_11 0 0.3f
Rwblb2_12 wblb2_11 wblb2_12 2
Cwblb2_12 wblb2_12 0 0.3f
Rwblb2_13 wblb2_12 wblb2_13 2
Cwblb2_13 wblb2_13 0 0.3f
Rwblb2_14 wblb2_13 wblb2_14 2
Cwblb2_14 wblb2_14 0 0.3f
Rwblb2_15 wblb2_14 wblb2_15 2
Cwblb2_15 wblb2_15 0 0.3f
Rwbl3_0 wbl3_n wbl3_0 2
Cwbl3_0 wbl3_0 0 0.3f
Rwbl3_1 wbl3_0 wbl3_1 2
Cwbl3_1 wbl3_1 0 0.3f
Rwbl3_2 wbl3_1 wbl3_2 2
Cwbl3_2 wbl3_2 0 0.3f
Rwbl3_3 wbl3_2 wbl3_3 2
Cwbl3_3 wbl3_3 0 0.3f
Rwbl3_4 wbl3_3 wbl3_4 2
Cwbl3_4 wbl3_4 0 0.3f
Rwbl3_5 wbl3_4 wbl3_5 2
Cwbl3_5 wbl3_5 0 0.3f
Rwbl3_6 wbl3_5 wbl3_6 2
Cwbl3_6 wbl3_6 0 0.3f
Rwbl3_7 wbl3_6 wbl3_7 2
Cwbl3_7 wbl3_7 0 0.3f
Rwbl3_8 wbl3_7 wbl3_8 2
Cwbl3_8 wbl3_8 0 0.3f
Rwbl3_9 wbl3_8 wbl3_9 2
Cwbl3_9 wbl3_9 0 0.3f
Rwbl3_10 wbl3_9 wbl3_10 2
Cwbl3_10 wbl3_10 0 0.3f
Rwbl3_11 wbl3_10 wbl3_11 2
Cwbl3_11 wbl3_11 0 0.3f
Rwbl3_12 wbl3_11 wbl3_12 2
Cwbl3_12 wbl3_12 0 0.3f
Rwbl3_13 wbl3_12 wbl3_13 2
Cwbl3_13 wbl3_13 0 0.3f
Rwbl3_14 wbl3_13 wbl3_14 2
Cwbl3_14 wbl3_14 0 0.3f
Rwbl3_15 wbl3_14 wbl3_15 2
Cwbl3_15 wbl3_15 0 0.3f
Rwblb3_0 wblb3_n wblb3_0 2
Cwblb3_0 wblb3_0 0 0.3f
Rwblb3_1 wblb3_0 wblb3_1 2
Cwblb3_1 wblb3_1 0 0.3f
Rwblb3_2 wblb3_1 wblb3_2 2
Cwblb3_2 wblb3_2 0 0.3f
Rwblb3_3 wblb3_2 wblb3_3 2
Cwblb3_3 wblb3_3 0 0.3f
Rwblb3_4 wblb3_3 wblb3_4 2
Cwblb3_4 wblb3_4 0 0.3f
Rwblb3_5 wblb3_4 wblb3_5 2
Cwblb3_5 wblb3_5 0 0.3f
Rwblb3_6 wblb3_5 wblb3_6 2
Cwblb3_6 wblb3_6 0 0.3f
Rwblb3_7 wblb3_6 wblb3_7 2
Cwblb3_7 wblb3_7 0 0.3f
Rwblb3_8 wblb3_7 wblb3_8 2
Cwblb3_8 wblb3_8 0 0.3f
Rwblb3_9 wblb3_8 wblb3_9 2
Cwblb3_9 wblb3_9 0 0.3f
Rwblb3_10 wblb3_9 wblb3_10 2
Cwblb3_10 wblb3_10 0 0.3f
Rwblb3_11 wblb3_10 wblb3_11 2
Cwblb3_11 wblb3_11 0 0.3f
Rwblb3_12 wblb3_11 wblb3_12 2
Cwblb3_12 wblb3_12 0 0.3f
Rwblb3_13 wblb3_12 wblb3_13 2
Cwblb3_13 wblb3_13 0 0.3f
Rwblb3_14 wblb3_13 wblb3_14 2
Cwblb3_14 wblb3_14 0 0.3f
Rwblb3_15 wblb3_14 wblb3_15 2
Cwblb3_15 wblb3_15 0 0.3f
Rwbl4_0 wbl4_n wbl4_0 2
Cwbl4_0 wbl4_0 0 0.3f
Rwbl4_1 wbl4_0 wbl4_1 2
Cwbl4_1 wbl4_1 0 0.3f
Rwbl4_2 wbl4_1 wbl4_2 2
Cwbl4_2 wbl4_2 0 0.3f
Rwbl4_3 wbl4_2 wbl4_3 2
Cwbl4_3 wbl4_3 0 0.3f
Rwbl4_4 wbl4_3 wbl4_4 2
Cwbl4_4 wbl4_4 0 0.3f
Rwbl4_5 wbl4_4 wbl4_5 2
Cwbl4_5 wbl4_5 0 0.3f
Rwbl4_6 wbl4_5 wbl4_6 2
Cwbl4_6 wbl4_6 0 0.3f
Rwbl4_7 wbl4_6 wbl4_7 2
Cwbl4_7 wbl4_7 0 0.3f
Rwbl4_8 wbl4_7 wbl4_8 2
Cwbl4_8 wbl4_8 0 0.3f
Rwbl4_9 wbl4_8 wbl4_9 2
Cwbl4_9 wbl4_9 0 0.3f
Rwbl4_10 wbl4_9 wbl4_10 2
Cwbl4_10 wbl4_10 0 0.3f
Rwbl4_11 wbl4_10 wbl4_11 2
Cwbl4_11 wbl4_11 0 0.3f
Rwbl4_12 wbl4_11 wbl4_12 2
Cwbl4_12 wbl4_12 0 0.3f
Rwbl4_13 wbl4_12 wbl4_13 2
Cwbl4_13 wbl4_13 0 0.3f
Rwbl4_14 wbl4_13 wbl4_14 2
Cwbl4_14 wbl4_14 0 0.3f
Rwbl4_15 wbl4_14 wbl4_15 2
Cwbl4_15 wbl4_15 0 0.3f
Rwblb4_0 wblb4_n wblb4_0 2
Cwblb4_0 wblb4_0 0 0.3f
Rwblb4_1 wblb4_0 wblb4_1 2
Cwblb4_1 wblb4_1 0 0.3f
Rwblb4_2 wblb4_1 wblb4_2 2
Cwblb4_2 wblb4_2 0 0.3f
Rwblb4_3 wblb4_2 wblb4_3 2
Cwblb4_3 wblb4_3 0 0.3f
Rwblb4_4 wblb4_3 wblb4_4 2
Cwblb4_4 wblb4_4 0 0.3f
Rwblb4_5 wblb4_4 wblb4_5 2
Cwblb4_5 wblb4_5 0 0.3f
Rwblb4_6 wblb4_5 wblb4_6 2
Cwblb4_6 wblb4_6 0 0.3f
Rwblb4_7 wblb4_6 wblb4_7 2
Cwblb4_7 wblb4_7 0 0.3f
Rwblb4_8 wblb4_7 wblb4_8 2
Cwblb4_8 wblb4_8 0 0.3f
Rwblb4_9 wblb4_8 wblb4_9 2
Cwblb4_9 wblb4_9 0 0.3f
Rwblb4_10 wblb4_9 wblb4_10 2
Cwblb4_10 wblb4_10 0 0.3f
Rwblb4_11 wblb4_10 wblb4_11 2
Cwblb4_11 wblb4_11 0 0.3f
Rwblb4_12 wblb4_11 wblb4_12 2
Cwblb4_12 wblb4_12 0 0.3f
Rwblb4_13 wblb4_12 wblb4_13 2
Cwblb4_13 wblb4_13 0 0.3f
Rwblb4_14 wblb4_13 wblb4_14 2
Cwblb4_14 wblb4_14 0 0.3f
Rwblb4_15 wblb4_14 wblb4_15 2
Cwblb4_15 wblb4_15 0 0.3f
Rwbl5_0 wbl5_n wbl5_0 2
Cwbl5_0 wbl5_0 0 0.3f
Rwbl5_1 wbl5_0 wbl5_1 2
Cwbl5_1 wbl5_1 0 0.3f
Rwbl5_2 wbl5_1 wbl5_2 2
Cwbl5_2 wbl5_2 0 0.3f
Rwbl5_3 wbl5_2 wbl5_3 2
Cwbl5_3 wbl5_3 0 0.3f
Rwbl5_4 wbl5_3 wbl5_4 2
Cwbl5_4 wbl5_4 0 0.3f
Rwbl5_5 wbl5_4 wbl5_5 2
Cwbl5_5 wbl5_5 0 0.3f
Rwbl5_6 wbl5_5 wbl5_6 2
Cwbl5_6 wbl5_6 0 0.3f
Rwbl5_7 wbl5_6 wbl5_7 2
Cwbl5_7 wbl5_7 0 0.3f
Rwbl5_8 wbl5_7 wbl5_8 2
Cwbl5_8 wbl5_8 0 0.3f
Rwbl5_9 wbl5_8 wbl5_9 2
Cwbl5_9 wbl5_9 0 0.3f
Rwbl5_10 wbl5_9 wbl5_10 2
Cwbl5_10 wbl5_10 0 0.3f
Rwbl5_11 wbl5_10 wbl5_11 2
Cwbl5_11 wbl5_11 0 0.3f
Rwbl5_12 wbl5_11 wbl5_12 2
Cwbl5_12 wbl5_12 0 0.3f
Rwbl5_13 wbl5_12 wbl5_13 2
Cwbl5_13 wbl5_13 0 0.3f
Rwbl5_14 wbl5_13 wbl5_14 2
Cwbl5_14 wbl5_14 0 0.3f
Rwbl5_15 wbl5_14 wbl5_15 2
Cwbl5_15 wbl5_15 0 0.3f
Rwblb5_0 wblb5_n wblb5_0 2
Cwblb5_0 wblb5_0 0 0.3f
Rwblb5_1 wblb5_0 wblb5_1 2
Cwblb5_1 wblb5_1 0 0.3f
Rwblb5_2 wblb5_1 wblb5_2 2
Cwblb5_2 wblb5_2 0 0.3f
Rwblb5_3 wblb5_2 wblb5_3 2
Cwblb5_3 wblb5_3 0 0.3f
Rwblb5_4 wblb5_3 wblb5_4 2
Cwblb5_4 wblb5_4 0 0.3f
Rwblb5_5 wblb5_4 wblb5_5 2
Cwblb5_5 wblb5_5 0 0.3f
Rwblb5_6 wblb5_5 wblb5_6 2
Cwblb5_6 wblb5_6 0 0.3f
Rwblb5_7 wblb5_6 wblb5_7 2
Cwblb5_7 wblb5_7 0 0.3f
Rwblb5_8 wblb5_7 wblb5_8 2
Cwblb5_8 wblb5_8 0 0.3f
Rwblb5_9 wblb5_8 wblb5_9 2
Cwblb5_9 wblb5_9 0 0.3f
Rwblb5_10 wblb5_9 wblb5_10 2
Cwblb5_10 wblb5_10 0 0.3f
Rwblb5_11 wblb5_10 wblb5_11 2
Cwblb5_11 wblb5_11 0 0.3f
Rwblb5_12 wblb5_11 wblb5_12 2
Cwblb5_12 wblb5_12 0 0.3f
Rwblb5_13 wblb5_12 wblb5_13 2
Cwblb5_13 wblb5_13 0 0.3f
Rwblb5_14 wblb5_13 wblb5_14 2
Cwblb5_14 wblb5_14 0 0.3f
Rwblb5_15 wblb5_14 wblb5_15 2
Cwblb5_15 wblb5_15 0 0.3f
Rwbl6_0 wbl6_n wbl6_0 2
Cwbl6_0 wbl6_0 0 0.3f
Rwbl6_1 wbl6_0 wbl6_1 2
Cwbl6_1 wbl6_1 0 0.3f
Rwbl6_2 wbl6_1 wbl6_2 2
Cwbl6_2 wbl6_2 0 0.3f
Rwbl6_3 wbl6_2 wbl6_3 2
Cwbl6_3 wbl6_3 0 0.3f
Rwbl6_4 wbl6_3 wbl6_4 2
Cwbl6_4 wbl6_4 0 0.3f
Rwbl6_5 wbl6_4 wbl6_5 2
Cwbl6_5 wbl6_5 0 0.3f
Rwbl6_6 wbl6_5 wbl6_6 2
Cwbl6_6 wbl6_6 0 0.3f
Rwbl6_7 wbl6_6 wbl6_7 2
Cwbl6_7 wbl6_7 0 0.3f
Rwbl6_8 wbl6_7 wbl6_8 2
Cwbl6_8 wbl6_8 0 0.3f
Rwbl6_9 wbl6_8 wbl6_9 2
Cwbl6_9 wbl6_9 0 0.3f
Rwbl6_10 wbl6_9 wbl6_10 2
Cwbl6_10 wbl6_10 0 0.3f
Rwbl6_11 wbl6_10 wbl6_11 2
Cwbl6_11 wbl6_11 0 0.3f
Rwbl6_12 wbl6_11 wbl6_12 2
Cwbl6_12 wbl6_12 0 0.3f
Rwbl6_13 wbl6_12 wbl6_13 2
Cwbl6_13 wbl6_13 0 0.3f
Rwbl6_14 wbl6_13 wbl6_14 2
Cwbl6_14 wbl6_14 0 0.3f
Rwbl6_15 wbl6_14 wbl6_15 2
Cwbl6_15 wbl6_15 0 0.3f
Rwblb6_0 wblb6_n wblb6_0 2
Cwblb6_0 wblb6_0 0 0.3f
Rwblb6_1 wblb6_0 wblb6_1 2
Cwblb6_1 wblb6_1 0 0.3f
Rwblb6_2 wblb6_1 wblb6_2 2
Cwblb6_2 wblb6_2 0 0.3f
Rwblb6_3 wblb6_2 wblb6_3 2
Cwblb6_3 wblb6_3 0 0.3f
Rwblb6_4 wblb6_3 wblb6_4 2
Cwblb6_4 wblb6_4 0 0.3f
Rwblb6_5 wblb6_4 wblb6_5 2
Cwblb6_5 wblb6_5 0 0.3f
Rwblb6_6 wblb6_5 wblb6_6 2
Cwblb6_6 wblb6_6 0 0.3f
Rwblb6_7 wblb6_6 wblb6_7 2
Cwblb6_7 wblb6_7 0 0.3f
Rwblb6_8 wblb6_7 wblb6_8 2
Cwblb6_8 wblb6_8 0 0.3f
Rwblb6_9 wblb6_8 wblb6_9 2
Cwblb6_9 wblb6_9 0 0.3f
Rwblb6_10 wblb6_9 wblb6_10 2
Cwblb6_10 wblb6_10 0 0.3f
Rwblb6_11 wblb6_10 wblb6_11 2
Cwblb6_11 wblb6_11 0 0.3f
Rwblb6_12 wblb6_11 wblb6_12 2
Cwblb6_12 wblb6_12 0 0.3f
Rwblb6_13 wblb6_12 wblb6_13 2
Cwblb6_13 wblb6_13 0 0.3f
Rwblb6_14 wblb6_13 wblb6_14 2
Cwblb6_14 wblb6_14 0 0.3f
Rwblb6_15 wblb6_14 wblb6_15 2
Cwblb6_15 wblb6_15 0 0.3f
Rwbl7_0 wbl7_n wbl7_0 2
Cwbl7_0 wbl7_0 0 0.3f
Rwbl7_1 wbl7_0 wbl7_1 2
Cwbl7_1 wbl7_1 0 0.3f
Rwbl7_2 wbl7_1 wbl7_2 2
Cwbl7_2 wbl7_2 0 0.3f
Rwbl7_3 wbl7_2 wbl7_3 2
Cwbl7_3 wbl7_3 0 0.3f
Rwbl7_4 wbl7_3 wbl7_4 2
Cwbl7_4 wbl7_4 0 0.3f
Rwbl7_5 wbl7_4 wbl7_5 2
Cwbl7_5 wbl7_5 0 0.3f
Rwbl7_6 wbl7_5 wbl7_6 2
Cwbl7_6 wbl7_6 0 0.3f
Rwbl7_7 wbl7_6 wbl7_7 2
Cwbl7_7 wbl7_7 0 0.3f
Rwbl7_8 wbl7_7 wbl7_8 2
Cwbl7_8 wbl7_8 0 0.3f
Rwbl7_9 wbl7_8 wbl7_9 2
Cwbl7_9 wbl7_9 0 0.3f
Rwbl7_10 wbl7_9 wbl7_10 2
Cwbl7_10 wbl7_10 0 0.3f
Rwbl7_11 wbl7_10 wbl7_11 2
Cwbl7_11 wbl7_11 0 0.3f
Rwbl7_12 wbl7_11 wbl7_12 2
Cwbl7_12 wbl7_12 0 0.3f
Rwbl7_13 wbl7_12 wbl7_13 2
Cwbl7_13 wbl7_13 0 0.3f
Rwbl7_14 wbl7_13 wbl7_14 2
Cwbl7_14 wbl7_14 0 0.3f
Rwbl7_15 wbl7_14 wbl7_15 2
Cwbl7_15 wbl7_15 0 0.3f
Rwblb7_0 wblb7_n wblb7_0 2
Cwblb7_0 wblb7_0 0 0.3f
Rwblb7_1 wblb7_0 wblb7_1 2
Cwblb7_1 wblb7_1 0 0.3f
Rwblb7_2 wblb7_1 wblb7_2 2
Cwblb7_2 wblb7_2 0 0.3f
Rwblb7_3 wblb7_2 wblb7_3 2
Cwblb7_3 wblb7_3 0 0.3f
Rwblb7_4 wblb7_3 wblb7_4 2
Cwblb7_4 wblb7_4 0 0.3f
Rwblb7_5 wblb7_4 wblb7_5 2
Cwblb7_5 wblb7_5 0 0.3f
Rwblb7_6 wblb7_5 wblb7_6 2
Cwblb7_6 wblb7_6 0 0.3f
Rwblb7_7 wblb7_6 wblb7_7 2
Cwblb7_7 wblb7_7 0 0.3f
Rwblb7_8 wblb7_7 wblb7_8 2
Cwblb7_8 wblb7_8 0 0.3f
Rwblb7_9 wblb7_8 wblb7_9 2
Cwblb7_9 wblb7_9 0 0.3f
Rwblb7_10 wblb7_9 wblb7_10 2
Cwblb7_10 wblb7_10 0 0.3f
Rwblb7_11 wblb7_10 wblb7_11 2
Cwblb7_11 wblb7_11 0 0.3f
Rwblb7_12 wblb7_11 wblb7_12 2
Cwblb7_12 wblb7_12 0 0.3f
Rwblb7_13 wblb7_12 wblb7_13 2
Cwblb7_13 wblb7_13 0 0.3f
Rwblb7_14 wblb7_13 wblb7_14 2
Cwblb7_14 wblb7_14 0 0.3f
Rwblb7_15 wblb7_14 wblb7_15 2
Cwblb7_15 wblb7_15 0 0.3f
Rwbl8_0 wbl8_n wbl8_0 2
Cwbl8_0 wbl8_0 0 0.3f
Rwbl8_1 wbl8_0 wbl8_1 2
Cwbl8_1 wbl8_1 0 0.3f
Rwbl8_2 wbl8_1 wbl8_2 2
Cwbl8_2 wbl8_2 0 0.3f
Rwbl8_3 wbl8_2 wbl8_3 2
Cwbl8_3 wbl8_3 0 0.3f
Rwbl8_4 wbl8_3 wbl8_4 2
Cwbl8_4 wbl8_4 0 0.3f
Rwbl8_5 wbl8_4 wbl8_5 2
Cwbl8_5 wbl8_5 0 0.3f
Rwbl8_6 wbl8_5 wbl8_6 2
Cwbl8_6 wbl8_6 0 0.3f
Rwbl8_7 wbl8_6 wbl8_7 2
Cwbl8_7 wbl8_7 0 0.3f
Rwbl8_8 wbl8_7 wbl8_8 2
Cwbl8_8 wbl8_8 0 0.3f
Rwbl8_9 wbl8_8 wbl8_9 2
Cwbl8_9 wbl8_9 0 0.3f
Rwbl8_10 wbl8_9 wbl8_10 2
Cwbl8_10 wbl8_10 0 0.3f
Rwbl8_11 wbl8_10 wbl8_11 2
Cwbl8_11 wbl8_11 0 0.3f
Rwbl8_12 wbl8_11 wbl8_12 2
Cwbl8_12 wbl8_12 0 0.3f
Rwbl8_13 wbl8_12 wbl8_13 2
Cwbl8_13 wbl8_13 0 0.3f
Rwbl8_14 wbl8_13 wbl8_14 2
Cwbl8_14 wbl8_14 0 0.3f
Rwbl8_15 wbl8_14 wbl8_15 2
Cwbl8_15 wbl8_15 0 0.3f
Rwblb8_0 wblb8_n wblb8_0 2
Cwblb8_0 wblb8_0 0 0.3f
Rwblb8_1 wblb8_0 wblb8_1 2
Cwblb8_1 wblb8_1 0 0.3f
Rwblb8_2 wblb8_1 wblb8_2 2
Cwblb8_2 wblb8_2 0 0.3f
Rwblb8_3 wblb8_2 wblb8_3 2
Cwblb8_3 wblb8_3 0 0.3f
Rwblb8_4 wblb8_3 wblb8_4 2
Cwblb8_4 wblb8_4 0 0.3f
Rwblb8_5 wblb8_4 wblb8_5 2
Cwblb8_5 wblb8_5 0 0.3f
Rwblb8_6 wblb8_5 wblb8_6 2
Cwblb8_6 wblb8_6 0 0.3f
Rwblb8_7 wblb8_6 wblb8_7 2
Cwblb8_7 wblb8_7 0 0.3f
Rwblb8_8 wblb8_7 wblb8_8 2
Cwblb8_8 wblb8_8 0 0.3f
Rwblb8_9 wblb8_8 wblb8_9 2
Cwblb8_9 wblb8_9 0 0.3f
Rwblb8_10 wblb8_9 wblb8_10 2
Cwblb8_10 wblb8_10 0 0.3f
Rwblb8_11 wblb8_10 wblb8_11 2
Cwblb8_11 wblb8_11 0 0.3f
Rwblb8_12 wblb8_11 wblb8_12 2
Cwblb8_12 wblb8_12 0 0.3f
Rwblb8_13 wblb8_12 wblb8_13 2
Cwblb8_13 wblb8_13 0 0.3f
Rwblb8_14 wblb8_13 wblb8_14 2
Cwblb8_14 wblb8_14 0 0.3f
Rwblb8_15 wblb8_14 wblb8_15 2
Cwblb8_15 wblb8_15 0 0.3f
Rwbl9_0 wbl9_n wbl9_0 2
Cwbl9_0 wbl9_0 0 0.3f
Rwbl9_1 wbl9_0 wbl9_1 2
Cwbl9_1 wbl9_1 0 0.3f
Rwbl9_2 wbl9_1 wbl9_2 2
Cwbl9_2 wbl9_2 0 0.3f
Rwbl9_3 wbl9_2 wbl9_3 2
Cwbl9_3 wbl9_3 0 0.3f
Rwbl9_4 wbl9_3 wbl9_4 2
Cwbl9_4 wbl9_4 0 0.3f
Rwbl9_5 wbl9_4 wbl9_5 2
Cwbl9_5 wbl9_5 0 0.3f
Rwbl9_6 wbl9_5 wbl9_6 2
Cwbl9_6 wbl9_6 0 0.3f
Rwbl9_7 wbl9_6 wbl9_7 2
Cwbl9_7 wbl9_7 0 0.3f
Rwbl9_8 wbl9_7 wbl9_8 2
Cwbl9_8 wbl9_8 0 0.3f
Rwbl9_9 wbl9_8 wbl9_9 2
Cwbl9_9 wbl9_9 0 0.3f
Rwbl9_10 wbl9_9 wbl9_10 2
Cwbl9_10 wbl9_10 0 0.3f
Rwbl9_11 wbl9_10 wbl9_11 2
Cwbl9_11 wbl9_11 0 0.3f
Rwbl9_12 wbl9_11 wbl9_12 2
Cwbl9_12 wbl9_12 0 0.3f
Rwbl9_13 wbl9_12 wbl9_13 2
Cwbl9_13 wbl9_13 0 0.3f
Rwbl9_14 wbl9_13 wbl9_14 2
Cwbl9_14 wbl9_14 0 0.3f
Rwbl9_15 wbl9_14 wbl9_15 2
Cwbl9_15 wbl9_15 0 0.3f
Rwblb9_0 wblb9_n wblb9_0 2
Cwblb9_0 wblb9_0 0 0.3f
Rwblb9_1 wblb9_0 wblb9_1 2
Cwblb9_1 wblb9_1 0 0.3f
Rwblb9_2 wblb9_1 wblb9_2 2
Cwblb9_2 wblb9_2 0 0.3f
Rwblb9_3 wblb9_2 wblb9_3 2
Cwblb9_3 wblb9_3 0 0.3f
Rwblb9_4 wblb9_3 wblb9_4 2
Cwblb9_4 wblb9_4 0 0.3f
Rwblb9_5 wblb9_4 wblb9_5 2
Cwblb9_5 wblb9_5 0 0.3f
Rwblb9_6 wblb9_5 wblb9_6 2
Cwblb9_6 wblb9_6 0 0.3f
Rwblb9_7 wblb9_6 wblb9_7 2
Cwblb9_7 wblb9_7 0 0.3f
Rwblb9_8 wblb9_7 wblb9_8 2
Cwblb9_8 wblb9_8 0 0.3f
Rwblb9_9 wblb9_8 wblb9_9 2
Cwblb9_9 wblb9_9 0 0.3f
Rwblb9_10 wblb9_9 wblb9_10 2
Cwblb9_10 wblb9_10 0 0.3f
Rwblb9_11 wblb9_10 wblb9_11 2
Cwblb9_11 wblb9_11 0 0.3f
Rwblb9_12 wblb9_11 wblb9_12 2
Cwblb9_12 wblb9_12 0 0.3f
Rwblb9_13 wblb9_12 wblb9_13 2
Cwblb9_13 wblb9_13 0 0.3f
Rwblb9_14 wblb9_13 wblb9_14 2
Cwblb9_14 wblb9_14 0 0.3f
Rwblb9_15 wblb9_14 wblb9_15 2
Cwblb9_15 wblb9_15 0 0.3f
Rwbl10_0 wbl10_n wbl10_0 2
Cwbl10_0 wbl10_0 0 0.3f
Rwbl10_1 wbl10_0 wbl10_1 2
Cwbl10_1 wbl10_1 0 0.3f
Rwbl10_2 wbl10_1 wbl10_2 2
Cwbl10_2 wbl10_2 0 0.3f
Rwbl10_3 wbl10_2 wbl10_3 2
Cwbl10_3 wbl10_3 0 0.3f
Rwbl10_4 wbl10_3 wbl10_4 2
Cwbl10_4 wbl10_4 0 0.3f
Rwbl10_5 wbl10_4 wbl10_5 2
Cwbl10_5 wbl10_5 0 0.3f
Rwbl10_6 wbl10_5 wbl10_6 2
Cwbl10_6 wbl10_6 0 0.3f
Rwbl10_7 wbl10_6 wbl10_7 2
Cwbl10_7 wbl10_7 0 0.3f
Rwbl10_8 wbl10_7 wbl10_8 2
Cwbl10_8 wbl10_8 0 0.3f
Rwbl10_9 wbl10_8 wbl10_9 2
Cwbl10_9 wbl10_9 0 0.3f
Rwbl10_10 wbl10_9 wbl10_10 2
Cwbl10_10 wbl10_10 0 0.3f
Rwbl10_11 wbl10_10 wbl10_11 2
Cwbl10_11 wbl10_11 0 0.3f
Rwbl10_12 wbl10_11 wbl10_12 2
Cwbl10_12 wbl10_12 0 0.3f
Rwbl10_13 wbl10_12 wbl10_13 2
Cwbl10_13 wbl10_13 0 0.3f
Rwbl10_14 wbl10_13 wbl10_14 2
Cwbl10_14 wbl10_14 0 0.3f
Rwbl10_15 wbl10_14 wbl10_15 2
Cwbl10_15 wbl10_15 0 0.3f
Rwblb10_0 wblb10_n wblb10_0 2
Cwblb10_0 wblb10_0 0 0.3f
Rwblb10_1 wblb10_0 wblb10_1 2
Cwblb10_1 wblb10_1 0 0.3f
Rwblb10_2 wblb10_1 wblb10_2 2
Cwblb10_2 wblb10_2 0 0.3f
Rwblb10_3 wblb10_2 wblb10_3 2
Cwblb10_3 wblb10_3 0 0.3f
Rwblb10_4 wblb10_3 wblb10_4 2
Cwblb10_4 wblb10_4 0 0.3f
Rwblb10_5 wblb10_4 wblb10_5 2
Cwblb10_5 wblb10_5 0 0.3f
Rwblb10_6 wblb10_5 wblb10_6 2
Cwblb10_6 wblb10_6 0 0.3f
Rwblb10_7 wblb10_6 wblb10_7 2
Cwblb10_7 wblb10_7 0 0.3f
Rwblb10_8 wblb10_7 wblb10_8 2
Cwblb10_8 wblb10_8 0 0.3f
Rwblb10_9 wblb10_8 wblb10_9 2
Cwblb10_9 wblb10_9 0 0.3f
Rwblb10_10 wblb10_9 wblb10_10 2
Cwblb10_10 wblb10_10 0 0.3f
Rwblb10_11 wblb10_10 wblb10_11 2
Cwblb10_11 wblb10_11 0 0.3f
Rwblb10_12 wblb10_11 wblb10_12 2
Cwblb10_12 wblb10_12 0 0.3f
Rwblb10_13 wblb10_12 wblb10_13 2
Cwblb10_13 wblb10_13 0 0.3f
Rwblb10_14 wblb10_13 wblb10_14 2
Cwblb10_14 wblb10_14 0 0.3f
Rwblb10_15 wblb10_14 wblb10_15 2
Cwblb10_15 wblb10_15 0 0.3f
Rwbl11_0 wbl11_n wbl11_0 2
Cwbl11_0 wbl11_0 0 0.3f
Rwbl11_1 wbl11_0 wbl11_1 2
Cwbl11_1 wbl11_1 0 0.3f
Rwbl11_2 wbl11_1 wbl11_2 2
Cwbl11_2 wbl11_2 0 0.3f
Rwbl11_3 wbl11_2 wbl11_3 2
Cwbl11_3 wbl11_3 0 0.3f
Rwbl11_4 wbl11_3 wbl11_4 2
Cwbl11_4 wbl11_4 0 0.3f
Rwbl11_5 wbl11_4 wbl11_5 2
Cwbl11_5 wbl11_5 0 0.3f
Rwbl11_6 wbl11_5 wbl11_6 2
Cwbl11_6 wbl11_6 0 0.3f
Rwbl11_7 wbl11_6 wbl11_7 2
Cwbl11_7 wbl11_7 0 0.3f
Rwbl11_8 wbl11_7 wbl11_8 2
Cwbl11_8 wbl11_8 0 0.3f
Rwbl11_9 wbl11_8 wbl11_9 2
Cwbl11_9 wbl11_9 0 0.3f
Rwbl11_10 wbl11_9 wbl11_10 2
Cwbl11_10 wbl11_10 0 0.3f
Rwbl11_11 wbl11_10 wbl11_11 2
Cwbl11_11 wbl11_11 0 0.3f
Rwbl11_12 wbl11_11 wbl11_12 2
Cwbl11_12 wbl11_12 0 0.3f
Rwbl11_13 wbl11_12 wbl11_13 2
Cwbl11_13 wbl11_13 0 0.3f
Rwbl11_14 wbl11_13 wbl11_14 2
Cwbl11_14 wbl11_14 0 0.3f
Rwbl11_15 wbl11_14 wbl11_15 2
Cwbl11_15 wbl11_15 0 0.3f
Rwblb11_0 wblb11_n wblb11_0 2
Cwblb11_0 wblb11_0 0 0.3f
Rwblb11_1 wblb11_0 wblb11_1 2
Cwblb11_1 wblb11_1 0 0.3f
Rwblb11_2 wblb11_1 wblb11_2 2
Cwblb11_2 wblb11_2 0 0.3f
Rwblb11_3 wblb11_2 wblb11_3 2
Cwblb11_3 wblb11_3 0 0.3f
Rwblb11_4 wblb11_3 wblb11_4 2
Cwblb11_4 wblb11_4 0 0.3f
Rwblb11_5 wblb11_4 wblb11_5 2
Cwblb11_5 wblb11_5 0 0.3f
Rwblb11_6 wblb11_5 wblb11_6 2
Cwblb11_6 wblb11_6 0 0.3f
Rwblb11_7 wblb11_6 wblb11_7 2
Cwblb11_7 wblb11_7 0 0.3f
Rwblb11_8 wblb11_7 wblb11_8 2
Cwblb11_8 wblb11_8 0 0.3f
Rwblb11_9 wblb11_8 wblb11_9 2
Cwblb11_9 wblb11_9 0 0.3f
Rwblb11_10 wblb11_9 wblb11_10 2
Cwblb11_10 wblb11_10 0 0.3f
Rwblb11_11 wblb11_10 wblb11_11 2
Cwblb11_11 wblb11_11 0 0.3f
Rwblb11_12 wblb11_11 wblb11_12 2
Cwblb11_12 wblb11_12 0 0.3f
Rwblb11_13 wblb11_12 wblb11_13 2
Cwblb11_13 wblb11_13 0 0.3f
Rwblb11_14 wblb11_13 wblb11_14 2
Cwblb11_14 wblb11_14 0 0.3f
Rwblb11_15 wblb11_14 wblb11_15 2
Cwblb11_15 wblb11_15 0 0.3f
Rwbl12_0 wbl12_n wbl12_0 2
Cwbl12_0 wbl12_0 0 0.3f
Rwbl12_1 wbl12_0 wbl12_1 2
Cwbl12_1 wbl12_1 0 0.3f
Rwbl12_2 wbl12_1 wbl12_2 2
Cwbl12_2 wbl12_2 0 0.3f
Rwbl12_3 wbl12_2 wbl12_3 2
Cwbl12_3 wbl12_3 0 0.3f
Rwbl12_4 wbl12_3 wbl12_4 2
Cwbl12_4 wbl12_4 0 0.3f
Rwbl12_5 wbl12_4 wbl12_5 2
Cwbl12_5 wbl12_5 0 0.3f
Rwbl12_6 wbl12_5 wbl12_6 2
Cwbl12_6 wbl12_6 0 0.3f
Rwbl12_7 wbl12_6 wbl12_7 2
Cwbl12_7 wbl12_7 0 0.3f
Rwbl12_8 wbl12_7 wbl12_8 2
Cwbl12_8 wbl12_8 0 0.3f
Rwbl12_9 wbl12_8 wbl12_9 2
Cwbl12_9 wbl12_9 0 0.3f
Rwbl12_10 wbl12_9 wbl12_10 2
Cwbl12_10 wbl12_10 0 0.3f
Rwbl12_11 wbl12_10 wbl12_11 2
Cwbl12_11 wbl12_11 0 0.3f
Rwbl12_12 wbl12_11 wbl12_12 2
Cwbl12_12 wbl12_12 0 0.3f
Rwbl12_13 wbl12_12 wbl12_13 2
Cwbl12_13 wbl12_13 0 0.3f
Rwbl12_14 wbl12_13 wbl12_14 2
Cwbl12_14 wbl12_14 0 0.3f
Rwbl12_15 wbl12_14 wbl12_15 2
Cwbl12_15 wbl12_15 0 0.3f
Rwblb12_0 wblb12_n wblb12_0 2
Cwblb12_0 wblb12_0 0 0.3f
Rwblb12_1 wblb12_0 wblb12_1 2
Cwblb12_1 wblb12_1 0 0.3f
Rwblb12_2 wblb12_1 wblb12_2 2
Cwblb12_2 wblb12_2 0 0.3f
Rwblb12_3 wblb12_2 wblb12_3 2
Cwblb12_3 wblb12_3 0 0.3f
Rwblb12_4 wblb12_3 wblb12_4 2
Cwblb12_4 wblb12_4 0 0.3f
Rwblb12_5 wblb12_4 wblb12_5 2
Cwblb12_5 wblb12_5 0 0.3f
Rwblb12_6 wblb12_5 wblb12_6 2
Cwblb12_6 wblb12_6 0 0.3f
Rwblb12_7 wblb12_6 wblb12_7 2
Cwblb12_7 wblb12_7 0 0.3f
Rwblb12_8 wblb12_7 wblb12_8 2
Cwblb12_8 wblb12_8 0 0.3f
Rwblb12_9 wblb12_8 wblb12_9 2
Cwblb12_9 wblb12_9 0 0.3f
Rwblb12_10 wblb12_9 wblb12_10 2
Cwblb12_10 wblb12_10 0 0.3f
Rwblb12_11 wblb12_10 wblb12_11 2
Cwblb12_11 wblb12_11 0 0.3f
Rwblb12_12 wblb12_11 wblb12_12 2
Cwblb12_12 wblb12_12 0 0.3f
Rwblb12_13 wblb12_12 wblb12_13 2
Cwblb12_13 wblb12_13 0 0.3f
Rwblb12_14 wblb12_13 wblb12_14 2
Cwblb12_14 wblb12_14 0 0.3f
Rwblb12_15 wblb12_14 wblb12_15 2
Cwblb12_15 wblb12_15 0 0.3f
Rwbl13_0 wbl13_n wbl13_0 2
Cwbl13_0 wbl13_0 0 0.3f
Rwbl13_1 wbl13_0 wbl13_1 2
Cwbl13_1 wbl13_1 0 0.3f
Rwbl13_2 wbl13_1 wbl13_2 2
Cwbl13_2 wbl13_2 0 0.3f
Rwbl13_3 wbl13_2 wbl13_3 2
Cwbl13_3 wbl13_3 0 0.3f
Rwbl13_4 wbl13_3 wbl13_4 2
Cwbl13_4 wbl13_4 0 0.3f
Rwbl13_5 wbl13_4 wbl13_5 2
Cwbl13_5 wbl13_5 0 0.3f
Rwbl13_6 wbl13_5 wbl13_6 2
Cwbl13_6 wbl13_6 0 0.3f
Rwbl13_7 wbl13_6 wbl13_7 2
Cwbl13_7 wbl13_7 0 0.3f
Rwbl13_8 wbl13_7 wbl13_8 2
Cwbl13_8 wbl13_8 0 0.3f
Rwbl13_9 wbl13_8 wbl13_9 2
Cwbl13_9 wbl13_9 0 0.3f
Rwbl13_10 wbl13_9 wbl13_10 2
Cwbl13_10 wbl13_10 0 0.3f
Rwbl13_11 wbl13_10 wbl13_11 2
Cwbl13_11 wbl13_11 0 0.3f
Rwbl13_12 wbl13_11 wbl13_12 2
Cwbl13_12 wbl13_12 0 0.3f
Rwbl13_13 wbl13_12 wbl13_13 2
Cwbl13_13 wbl13_13 0 0.3f
Rwbl13_14 wbl13_13 wbl13_14 2
Cwbl13_14 wbl13_14 0 0.3f
Rwbl13_15 wbl13_14 wbl13_15 2
Cwbl13_15 wbl13_15 0 0.3f
Rwblb13_0 wblb13_n wblb13_0 2
Cwblb13_0 wblb13_0 0 0.3f
Rwblb13_1 wblb13_0 wblb13_1 2
Cwblb13_1 wblb13_1 0 0.3f
Rwblb13_2 wblb13_1 wblb13_2 2
Cwblb13_2 wblb13_2 0 0.3f
Rwblb13_3 wblb13_2 wblb13_3 2
Cwblb13_3 wblb13_3 0 0.3f
Rwblb13_4 wblb13_3 wblb13_4 2
Cwblb13_4 wblb13_4 0 0.3f
Rwblb13_5 wblb13_4 wblb13_5 2
Cwblb13_5 wblb13_5 0 0.3f
Rwblb13_6 wblb13_5 wblb13_6 2
Cwblb13_6 wblb13_6 0 0.3f
Rwblb13_7 wblb13_6 wblb13_7 2
Cwblb13_7 wblb13_7 0 0.3f
Rwblb13_8 wblb13_7 wblb13_8 2
Cwblb13_8 wblb13_8 0 0.3f
Rwblb13_9 wblb13_8 wblb13_9 2
Cwblb13_9 wblb13_9 0 0.3f
Rwblb13_10 wblb13_9 wblb13_10 2
Cwblb13_10 wblb13_10 0 0.3f
Rwblb13_11 wblb13_10 wblb13_11 2
Cwblb13_11 wblb13_11 0 0.3f
Rwblb13_12 wblb13_11 wblb13_12 2
Cwblb13_12 wblb13_12 0 0.3f
Rwblb13_13 wblb13_12 wblb13_13 2
Cwblb13_13 wblb13_13 0 0.3f
Rwblb13_14 wblb13_13 wblb13_14 2
Cwblb13_14 wblb13_14 0 0.3f
Rwblb13_15 wblb13_14 wblb13_15 2
Cwblb13_15 wblb13_15 0 0.3f
Rwbl14_0 wbl14_n wbl14_0 2
Cwbl14_0 wbl14_0 0 0.3f
Rwbl14_1 wbl14_0 wbl14_1 2
Cwbl14_1 wbl14_1 0 0.3f
Rwbl14_2 wbl14_1 wbl14_2 2
Cwbl14_2 wbl14_2 0 0.3f
Rwbl14_3 wbl14_2 wbl14_3 2
Cwbl14_3 wbl14_3 0 0.3f
Rwbl14_4 wbl14_3 wbl14_4 2
Cwbl14_4 wbl14_4 0 0.3f
Rwbl14_5 wbl14_4 wbl14_5 2
Cwbl14_5 wbl14_5 0 0.3f
Rwbl14_6 wbl14_5 wbl14_6 2
Cwbl14_6 wbl14_6 0 0.3f
Rwbl14_7 wbl14_6 wbl14_7 2
Cwbl14_7 wbl14_7 0 0.3f
Rwbl14_8 wbl14_7 wbl14_8 2
Cwbl14_8 wbl14_8 0 0.3f
Rwbl14_9 wbl14_8 wbl14_9 2
Cwbl14_9 wbl14_9 0 0.3f
Rwbl14_10 wbl14_9 wbl14_10 2
Cwbl14_10 wbl14_10 0 0.3f
Rwbl14_11 wbl14_10 wbl14_11 2
Cwbl14_11 wbl14_11 0 0.3f
Rwbl14_12 wbl14_11 wbl14_12 2
Cwbl14_12 wbl14_12 0 0.3f
Rwbl14_13 wbl14_12 wbl14_13 2
Cwbl14_13 wbl14_13 0 0.3f
Rwbl14_14 wbl14_13 wbl14_14 2
Cwbl14_14 wbl14_14 0 0.3f
Rwbl14_15 wbl14_14 wbl14_15 2
Cwbl14_15 wbl14_15 0 0.3f
Rwblb14_0 wblb14_n wblb14_0 2
Cwblb14_0 wblb14_0 0 0.3f
Rwblb14_1 wblb14_0 wblb14_1 2
Cwblb14_1 wblb14_1 0 0.3f
Rwblb14_2 wblb14_1 wblb14_2 2
Cwblb14_2 wblb14_2 0 0.3f
Rwblb14_3 wblb14_2 wblb14_3 2
Cwblb14_3 wblb14_3 0 0.3f
Rwblb14_4 wblb14_3 wblb14_4 2
Cwblb14_4 wblb14_4 0 0.3f
Rwblb14_5 wblb14_4 wblb14_5 2
Cwblb14_5 wblb14_5 0 0.3f
Rwblb14_6 wblb14_5 wblb14_6 2
Cwblb14_6 wblb14_6 0 0.3f
Rwblb14_7 wblb14_6 wblb14_7 2
Cwblb14_7 wblb14_7 0 0.3f
Rwblb14_8 wblb14_7 wblb14_8 2
Cwblb14_8 wblb14_8 0 0.3f
Rwblb14_9 wblb14_8 wblb14_9 2
Cwblb14_9 wblb14_9 0 0.3f
Rwblb14_10 wblb14_9 wblb14_10 2
Cwblb14_10 wblb14_10 0 0.3f
Rwblb14_11 wblb14_10 wblb14_11 2
Cwblb14_11 wblb14_11 0 0.3f
Rwblb14_12 wblb14_11 wblb14_12 2
Cwblb14_12 wblb14_12 0 0.3f
Rwblb14_13 wblb14_12 wblb14_13 2
Cwblb14_13 wblb14_13 0 0.3f
Rwblb14_14 wblb14_13 wblb14_14 2
Cwblb14_14 wblb14_14 0 0.3f
Rwblb14_15 wblb14_14 wblb14_15 2
Cwblb14_15 wblb14_15 0 0.3f
Rwbl15_0 wbl15_n wbl15_0 2
Cwbl15_0 wbl15_0 0 0.3f
Rwbl15_1 wbl15_0 wbl15_1 2
Cwbl15_1 wbl15_1 0 0.3f
Rwbl15_2 wbl15_1 wbl15_2 2
Cwbl15_2 wbl15_2 0 0.3f
Rwbl15_3 wbl15_2 wbl15_3 2
Cwbl15_3 wbl15_3 0 0.3f
Rwbl15_4 wbl15_3 wbl15_4 2
Cwbl15_4 wbl15_4 0 0.3f
Rwbl15_5 wbl15_4 wbl15_5 2
Cwbl15_5 wbl15_5 0 0.3f
Rwbl15_6 wbl15_5 wbl15_6 2
Cwbl15_6 wbl15_6 0 0.3f
Rwbl15_7 wbl15_6 wbl15_7 2
Cwbl15_7 wbl15_7 0 0.3f
Rwbl15_8 wbl15_7 wbl15_8 2
Cwbl15_8 wbl15_8 0 0.3f
Rwbl15_9 wbl15_8 wbl15_9 2
Cwbl15_9 wbl15_9 0 0.3f
Rwbl15_10 wbl15_9 wbl15_10 2
Cwbl15_10 wbl15_10 0 0.3f
Rwbl15_11 wbl15_10 wbl15_11 2
Cwbl15_11 wbl15_11 0 0.3f
Rwbl15_12 wbl15_11 wbl15_12 2
Cwbl15_12 wbl15_12 0 0.3f
Rwbl15_13 wbl15_12 wbl15_13 2
Cwbl15_13 wbl15_13 0 0.3f
Rwbl15_14 wbl15_13 wbl15_14 2
Cwbl15_14 wbl15_14 0 0.3f
Rwbl15_15 wbl15_14 wbl15_15 2
Cwbl15_15 wbl15_15 0 0.3f
Rwblb15_0 wblb15_n wblb15_0 2
Cwblb15_0 wblb15_0 0 0.3f
Rwblb15_1 wblb15_0 wblb15_1 2
Cwblb15_1 wblb15_1 0 0.3f
Rwblb15_2 wblb15_1 wblb15_2 2
Cwblb15_2 wblb15_2 0 0.3f
Rwblb15_3 wblb15_2 wblb15_3 2
Cwblb15_3 wblb15_3 0 0.3f
Rwblb15_4 wblb15_3 wblb15_4 2
Cwblb15_4 wblb15_4 0 0.3f
Rwblb15_5 wblb15_4 wblb15_5 2
Cwblb15_5 wblb15_5 0 0.3f
Rwblb15_6 wblb15_5 wblb15_6 2
Cwblb15_6 wblb15_6 0 0.3f
Rwblb15_7 wblb15_6 wblb15_7 2
Cwblb15_7 wblb15_7 0 0.3f
Rwblb15_8 wblb15_7 wblb15_8 2
Cwblb15_8 wblb15_8 0 0.3f
Rwblb15_9 wblb15_8 wblb15_9 2
Cwblb15_9 wblb15_9 0 0.3f
Rwblb15_10 wblb15_9 wblb15_10 2
Cwblb15_10 wblb15_10 0 0.3f
Rwblb15_11 wblb15_10 wblb15_11 2
Cwblb15_11 wblb15_11 0 0.3f
Rwblb15_12 wblb15_11 wblb15_12 2
Cwblb15_12 wblb15_12 0 0.3f
Rwblb15_13 wblb15_12 wblb15_13 2
Cwblb15_13 wblb15_13 0 0.3f
Rwblb15_14 wblb15_13 wblb15_14 2
Cwblb15_14 wblb15_14 0 0.3f
Rwblb15_15 wblb15_14 wblb15_15 2
Cwblb15_15 wblb15_15 0 0.3f

* written row
Xrow0 wwl0 0 wbl0_15 wblb0_15 vdd q0 qb0 vdd 0 bitcell8t
Xrow1 wwl1 0 wbl1_15 wblb1_15 vdd q1 qb1 vdd 0 bitcell8t
Xrow2 wwl2 0 wbl2_15 wblb2_15 vdd q2 qb2 vdd 0 bitcell8t
Xrow3 wwl3 0 wbl3_15 wblb3_15 vdd q3 qb3 vdd 0 bitcell8t
Xrow4 wwl4 0 wbl4_15 wblb4_15 vdd q4 qb4 vdd 0 bitcell8t
Xrow5 wwl5 0 wbl5_15 wblb5_15 vdd q5 qb5 vdd 0 bitcell8t
Xrow6 wwl6 0 wbl6_15 wblb6_15 vdd q6 qb6 vdd 0 bitcell8t
Xrow7 wwl7 0 wbl7_15 wblb7_15 vdd q7 qb7 vdd 0 bitcell8t
Xrow8 wwl8 0 wbl8_15 wblb8_15 vdd q8 qb8 vdd 0 bitcell8t
Xrow9 wwl9 0 wbl9_15 wblb9_15 vdd q9 qb9 vdd 0 bitcell8t
Xrow10 wwl10 0 wbl10_15 wblb10_15 vdd q10 qb10 vdd 0 bitcell8t
Xrow11 wwl11 0 wbl11_15 wblb11_15 vdd q11 qb11 vdd 0 bitcell8t
Xrow12 wwl12 0 wbl12_15 wblb12_15 vdd q12 qb12 vdd 0 bitcell8t
Xrow13 wwl13 0 wbl13_15 wblb13_15 vdd q13 qb13 vdd 0 bitcell8t
Xrow14 wwl14 0 wbl14_15 wblb14_15 vdd q14 qb14 vdd 0 bitcell8t
Xrow15 0 0 wbl15_15 wblb15_15 vdd q15 qb15 vdd 0 bitcell8t

* rest of the far column, wordlines off
Xcol0 0 0 wbl15_0 wblb15_0 vdd qc0 qbc0 vdd 0 bitcell8t
Xcol1 0 0 wbl15_1 wblb15_1 vdd qc1 qbc1 vdd 0 bitcell8t
Xcol2 0 0 wbl15_2 wblb15_2 vdd qc2 qbc2 vdd 0 bitcell8t
Xcol3 0 0 wbl15_3 wblb15_3 vdd qc3 qbc3 vdd 0 bitcell8t
Xcol4 0 0 wbl15_4 wblb15_4 vdd qc4 qbc4 vdd 0 bitcell8t
Xcol5 0 0 wbl15_5 wblb15_5 vdd qc5 qbc5 vdd 0 bitcell8t
Xcol6 0 0 wbl15_6 wblb15_6 vdd qc6 qbc6 vdd 0 bitcell8t
Xcol7 0 0 wbl15_7 wblb15_7 vdd qc7 qbc7 vdd 0 bitcell8t
Xcol8 0 0 wbl15_8 wblb15_8 vdd qc8 qbc8 vdd 0 bitcell8t
Xcol9 0 0 wbl15_9 wblb15_9 vdd qc9 qbc9 vdd 0 bitcell8t
Xcol10 0 0 wbl15_10 wblb15_10 vdd qc10 qbc10 vdd 0 bitcell8t
Xcol11 0 0 wbl15_11 wblb15_11 vdd qc11 qbc11 vdd 0 bitcell8t
Xcol12 0 0 wbl15_12 wblb15_12 vdd qc12 qbc12 vdd 0 bitcell8t
Xcol13 0 0 wbl15_13 wblb15_13 vdd qc13 qbc13 vdd 0 bitcell8t
Xcol14 0 0 wbl15_14 wblb15_14 vdd qc14 qbc14 vdd 0 bitcell8t

* checkerboard
.ic v(q0)={vdd} v(qb0)=0
+ v(q1)=0 v(qb1)={vdd}
+ v(q2)={vdd} v(qb2)=0
+ v(q3)=0 v(qb3)={vdd}
+ v(q4)={vdd} v(qb4)=0
+ v(q5)=0 v(qb5)={vdd}
+ v(q6)={vdd} v(qb6)=0
+ v(q7)=0 v(qb7)={vdd}
+ v(q8)={vdd} v(qb8)=0
+ v(q9)=0 v(qb9)={vdd}
+ v(q10)={vdd} v(qb10)=0
+ v(q11)=0 v(qb11)={vdd}
+ v(q12)={vdd} v(qb12)=0
+ v(q13)=0 v(qb13)={vdd}
+ v(q14)={vdd} v(qb14)=0
+ v(q15)=0 v(qb15)={vdd}
+ v(qc0)={vdd} v(qbc0)=0
+ v(qc1)=0 v(qbc1)={vdd}
+ v(qc2)={vdd} v(qbc2)=0
+ v(qc3)=0 v(qbc3)={vdd}
+ v(qc4)={vdd} v(qbc4)=0
+ v(qc5)=0 v(qbc5)={vdd}
+ v(qc6)={vdd} v(qbc6)=0
+ v(qc7)=0 v(qbc7)={vdd}
+ v(qc8)={vdd} v(qbc8)=0
+ v(qc9)=0 v(qbc9)={vdd}
+ v(qc10)={vdd} v(qbc10)=0
+ v(qc11)=0 v(qbc11)={vdd}
+ v(qc12)={vdd} v(qbc12)=0
+ v(qc13)=0 v(qbc13)={vdd}
+ v(qc14)={vdd} v(qbc14)=0


.control
save v(vdd) v(wen) v(wden) v(wwl15) v(wbl15_15) v(wblb15_15)
+ v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7)
+ v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)
+ v(qc0) v(qbc0) v(qc1) v(qbc1) v(qc2) v(qbc2) v(qc3) v(qbc3) v(qc4) v(qbc4) v(qc5) v(qbc5) v(qc6) v(qbc6) v(qc7) v(qbc7)
+ v(qc8) v(qbc8) v(qc9) v(qbc9) v(qc10) v(qbc10) v(qc11) v(qbc11) v(qc12) v(qbc12) v(qc13) v(qbc13) v(qc14) v(qbc14)
tran 20p 8n

let supply = v(vdd)[0]
let half = 0.5*supply
let tenth = 0.1*supply
let failures = 0

* stored states
* Each reading starts at mid-rail, so a measure that finds nothing reads as an unset cell.
compose rowbit values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose colbit values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
foreach when 0.9n 4.0n 4.9n 8.0n
  let written = 0
  if ($when = 4.0n) | ($when = 4.9n)
    let written = 1
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qnow = half
    let qbnow = half
    meas tran qnow find v(q$c) at=$when
    meas tran qbnow find v(qb$c) at=$when
    let bit = abs(rowbit[$c] - written)
    if (abs(qnow - bit*supply) > tenth) | (abs(qbnow - (1 - bit)*supply) > tenth)
      echo "Error: row cell $c does not hold $&bit at $when"
      let failures = failures + 1
    end
  end
end
foreach when 0.9n 4.0n 8.0n
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let qnow = half
    let qbnow = half
    meas tran qnow find v(qc$r) at=$when
    meas tran qbnow find v(qbc$r) at=$when
    let bit = colbit[$r]
    if (abs(qnow - bit*supply) > tenth) | (abs(qbnow - (1 - bit)*supply) > tenth)
      echo "Error: column cell $r does not hold $&bit at $when"
      let failures = failures + 1
    end
  end
end

* flip of the far-end cell, one write each way
foreach n 1 2
  let wwl_on = -1
  let wwl_start = -1
  let wwl_off = -1
  let cross_at = -1
  meas tran wwl_on when v(wwl15)=$&half rise=$n
  meas tran wwl_start when v(wwl15)=$&tenth rise=$n
  meas tran wwl_off when v(wwl15)=$&half fall=$n
  if (wwl_on < 0) | (wwl_start < 0) | (wwl_off < 0)
    echo "Error: write wordline pulse $n not found"
    let failures = failures + 1
  else
    meas tran cross_at when v(q15)=v(qb15) cross=1 td=$&wwl_start
    if (cross_at < 0) | (cross_at > wwl_off)
      echo "Error: far-end cell did not flip while write wordline pulse $n was high"
      let failures = failures + 1
    else
      let flip$n = (cross_at - wwl_on)*1e9
    end
  end
end

* wordline and write driver delays
let wen_on = -1
let wen_off = -1
let wl_on = -1
let wl_low = -1
let wden_on = -1
let wden_off = -1
let wden_second = -1
let wblb_low = -1
let wbl_low = -1
let wblb_back = -1
let wwl_at_release = supply
meas tran wen_on when v(wen)=$&half rise=1
meas tran wen_off when v(wen)=$&half fall=1
meas tran wl_on when v(wwl15)=$&half rise=1
meas tran wl_low when v(wwl15)=$&tenth fall=1
meas tran wden_on when v(wden)=$&half rise=1
meas tran wden_off when v(wden)=$&half fall=1
meas tran wden_second when v(wden)=$&half rise=2
meas tran wblb_low when v(wblb15_15)=$&half fall=1
meas tran wbl_low when v(wbl15_15)=$&half fall=1
let ninety = 0.9*supply
meas tran wblb_back when v(wblb15_15)=$&ninety rise=1
meas tran wwl_at_release find v(wwl15) when v(wden)=$&half fall=1
if (wen_on < 0) | (wen_off < 0) | (wl_on < 0) | (wl_low < 0) | (wden_on < 0) | (wden_off < 0) | (wden_second < 0) | (wblb_low < 0) | (wbl_low < 0) | (wblb_back < 0)
  echo "Error: a wordline or bitline edge is missing"
  let failures = failures + 1
end
if wwl_at_release > tenth
  echo "Error: write bitlines released before the wordline was off"
  let failures = failures + 1
end

* figures
if failures = 0
  let flip_q1 = flip1
  let flip_q0 = flip2
  let flip_worst = flip1
  if flip2 > flip1
    let flip_worst = flip2
  end
  let wwl_rise = (wl_on - wen_on)*1e9
  let wwl_off_time = (wl_low - wen_off)*1e9
  let wdrv_first = (wblb_low - wden_on)*1e9
  let wdrv_second = (wbl_low - wden_second)*1e9
  let wdrv = wdrv_first
  if wdrv_second > wdrv_first
    let wdrv = wdrv_second
  end
  let wbl_restore = (wblb_back - wden_off)*1e9
  echo "flip_q1_ns = $&flip_q1"
  echo "flip_q0_ns = $&flip_q0"
  echo "wwl_rise_ns = $&wwl_rise"
  echo "wwl_off_ns = $&wwl_off_time"
  echo "wdrv_ns = $&wdrv"
  echo "wbl_restore_ns = $&wbl_restore"
  echo "flip_ns = $&flip_worst"
else
  echo "Error: write_flip failed $&failures checks, no figures printed"
end
.endc
.end
