port_timing: setup and hold of A, D, WE and RE at the pins, through control's input latches and the predecoders to the far row driver
.param vdd=1.8
.param e1=0.5n e2=4.5n e3=8.5n high=1.2n tstop=9.9n edge=50p
* data changes of each input class, set by the search below
.param t1_a=1n t2_a=4n t3_a=9n
.param t1_d=1n t2_d=4n t3_d=9n
.param t1_we=1n t2_we=4n t3_we=9n
.param t1_re=1n t2_re=4n t3_re=9n
.csparam vsup={vdd} e2c={e2} e3c={e3} highc={high} tstopc={tstop} edgec={edge}

.include ../spice/control.spice
.include ../spice/row_decoder.spice

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* clock: the first edge reads row 0, the second writes row 15 and the third reads row 0
* Each low phase is 2.8 ns, enough at ss for the dummy row to fall and the latches to open.
Vclk clk_in 0 pwl(0 0 {e1} 0 {e1+edge} {vdd} {e1+high} {vdd} {e1+high+edge} 0 {e2} 0 {e2+edge} {vdd} {e2+high} {vdd} {e2+high+edge} 0 {e3} 0 {e3+edge} {vdd} {e3+high} {vdd} {e3+high+edge} 0)
Xbufclk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_4

* inputs, each pin from its own kit buffer
* A, WE and the even D pins capture 1 at the second edge and 0 at the third; RE and the odd D pins
* the other way round, so that the second edge is a write and the third a read, and the D latches
* capture both values at each edge.
Va a_in 0 pwl(0 0 {t1_a} 0 {t1_a+edge} {vdd} {t2_a} {vdd} {t2_a+edge} 0 {t3_a} 0 {t3_a+edge} {vdd})
Vd d_in 0 pwl(0 0 {t1_d} 0 {t1_d+edge} {vdd} {t2_d} {vdd} {t2_d+edge} 0 {t3_d} 0 {t3_d+edge} {vdd})
Vdb db_in 0 pwl(0 {vdd} {t1_d} {vdd} {t1_d+edge} 0 {t2_d} 0 {t2_d+edge} {vdd} {t3_d} {vdd} {t3_d+edge} 0)
Vwe we_in 0 pwl(0 0 {t1_we} 0 {t1_we+edge} {vdd} {t2_we} {vdd} {t2_we+edge} 0 {t3_we} 0 {t3_we+edge} {vdd})
Vre re_in 0 pwl(0 {vdd} {t1_re} {vdd} {t1_re+edge} 0 {t2_re} 0 {t2_re+edge} {vdd} {t3_re} {vdd} {t3_re+edge} 0)
Xbufwe we_in 0 0 vio vio we sky130_fd_sc_hd__buf_2
Xbufre re_in 0 0 vio vio re sky130_fd_sc_hd__buf_2
Xbufa0 a_in 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
Xbufa1 a_in 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
Xbufa2 a_in 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
Xbufa3 a_in 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
Xbufd0 d_in 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
Xbufd1 db_in 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
Xbufd2 d_in 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
Xbufd3 db_in 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
Xbufd4 d_in 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
Xbufd5 db_in 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
Xbufd6 d_in 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
Xbufd7 db_in 0 0 vio vio d7 sky130_fd_sc_hd__buf_2
Xbufd8 d_in 0 0 vio vio d8 sky130_fd_sc_hd__buf_2
Xbufd9 db_in 0 0 vio vio d9 sky130_fd_sc_hd__buf_2
Xbufd10 d_in 0 0 vio vio d10 sky130_fd_sc_hd__buf_2
Xbufd11 db_in 0 0 vio vio d11 sky130_fd_sc_hd__buf_2
Xbufd12 d_in 0 0 vio vio d12 sky130_fd_sc_hd__buf_2
Xbufd13 db_in 0 0 vio vio d13 sky130_fd_sc_hd__buf_2
Xbufd14 d_in 0 0 vio vio d14 sky130_fd_sc_hd__buf_2
Xbufd15 db_in 0 0 vio vio d15 sky130_fd_sc_hd__buf_2

Xinputs clk we re a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 dwwl drwl ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 wer rer clki wlen vdd 0 control_inputs

* the rest of control on the internal clock and the latched WE, each gate's other input as it stands
* at the rising edge
Xclock_precharge clki 0 clock_precharge vdd 0 nor2
Xclock_window clki clock_window vdd 0 inv
Xclock_sense clki 0 clock_sense vdd 0 sense_enable
Xwe_write wer vdd we_write vdd 0 nand2

* the decoder with its wordline loads
* Each row is lumped as 31 fF, its 16 wire segments (7.2 fF) and the gates of 32 pass gates (WWL) or
* 16 read devices (RWL), as in the row decoder's bench.
Xdec ar0 ar1 ar2 ar3 wlen wer rer
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ dwwl drwl vdd 0 row_decoder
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
Cdwwl dwwl 0 31f
Cdrwl drwl 0 31f

* latched data up to the write drivers, 15 um as in the top, drivers idle
Rdr0 dr0 dcol0 13.5
Cdr0 dcol0 0 2.7f
Xwrite0 dcol0 0 wbl0 wblb0 vdd vdd 0 write_driver
Rdr1 dr1 dcol1 13.5
Cdr1 dcol1 0 2.7f
Xwrite1 dcol1 0 wbl1 wblb1 vdd vdd 0 write_driver
Rdr2 dr2 dcol2 13.5
Cdr2 dcol2 0 2.7f
Xwrite2 dcol2 0 wbl2 wblb2 vdd vdd 0 write_driver
Rdr3 dr3 dcol3 13.5
Cdr3 dcol3 0 2.7f
Xwrite3 dcol3 0 wbl3 wblb3 vdd vdd 0 write_driver
Rdr4 dr4 dcol4 13.5
Cdr4 dcol4 0 2.7f
Xwrite4 dcol4 0 wbl4 wblb4 vdd vdd 0 write_driver
Rdr5 dr5 dcol5 13.5
Cdr5 dcol5 0 2.7f
Xwrite5 dcol5 0 wbl5 wblb5 vdd vdd 0 write_driver
Rdr6 dr6 dcol6 13.5
Cdr6 dcol6 0 2.7f
Xwrite6 dcol6 0 wbl6 wblb6 vdd vdd 0 write_driver
Rdr7 dr7 dcol7 13.5
Cdr7 dcol7 0 2.7f
Xwrite7 dcol7 0 wbl7 wblb7 vdd vdd 0 write_driver
Rdr8 dr8 dcol8 13.5
Cdr8 dcol8 0 2.7f
Xwrite8 dcol8 0 wbl8 wblb8 vdd vdd 0 write_driver
Rdr9 dr9 dcol9 13.5
Cdr9 dcol9 0 2.7f
Xwrite9 dcol9 0 wbl9 wblb9 vdd vdd 0 write_driver
Rdr10 dr10 dcol10 13.5
Cdr10 dcol10 0 2.7f
Xwrite10 dcol10 0 wbl10 wblb10 vdd vdd 0 write_driver
Rdr11 dr11 dcol11 13.5
Cdr11 dcol11 0 2.7f
Xwrite11 dcol11 0 wbl11 wblb11 vdd vdd 0 write_driver
Rdr12 dr12 dcol12 13.5
Cdr12 dcol12 0 2.7f
Xwrite12 dcol12 0 wbl12 wblb12 vdd vdd 0 write_driver
Rdr13 dr13 dcol13 13.5
Cdr13 dcol13 0 2.7f
Xwrite13 dcol13 0 wbl13 wblb13 vdd vdd 0 write_driver
Rdr14 dr14 dcol14 13.5
Cdr14 dcol14 0 2.7f
Xwrite14 dcol14 0 wbl14 wblb14 vdd vdd 0 write_driver
Rdr15 dr15 dcol15 13.5
Cdr15 dcol15 0 2.7f
Xwrite15 dcol15 0 wbl15 wblb15 vdd vdd 0 write_driver

.control
save v(clk) v(a0) v(d0) v(we) v(re) v(wlen) v(wer) v(rer) v(xdec.wen) v(xdec.ren) v(xdec.pa0) v(xdec.pa1) v(xdec.pa2) v(xdec.pa3) v(xdec.pb0) v(xdec.pb1) v(xdec.pb2) v(xdec.pb3) v(dcol0) v(dcol1) v(dcol2) v(dcol3) v(dcol4) v(dcol5) v(dcol6) v(dcol7) v(dcol8) v(dcol9) v(dcol10) v(dcol11) v(dcol12) v(dcol13) v(dcol14) v(dcol15)
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let broken = 0
let offset2 = 0
let offset3 = 0
let start_a = 0
let start_d = 0
let start_we = 0
let start_re = vsup

* Each search runs its pass bound, its fail bound and seven bisection steps, then confirms the bound it
* found with 20 ps added, and with 40 and 60 ps for a class that fails there; the confirming run gives
* the figure. A class on its boundary can flip when the other classes' edges move the time steps,
* hence the guard. Every class and both edges are searched at once, and a bound that does not behave
* stops the figure from being printed.
foreach mode 0 1
  let passbound = 1e-9
  let failbound = -1e-9
  if $mode = 1
    let failbound = -0.5e-9
  end
  foreach var a2 a3 d2 d3 we2 we3 re2 re3
    let pass_$var = passbound
    let fail_$var = failbound
    let guard_$var = 20e-12
  end
  let step = 0
  let last = 11
  while step le last
    foreach var a2 a3 d2 d3 we2 we3 re2 re3
      let probe_$var = (pass_$var + fail_$var)/2
      if step = 0
        let probe_$var = pass_$var
      end
      if step gt 8
        let probe_$var = pass_$var + guard_$var
      end
      if step = 1
        let probe_$var = fail_$var
      end
    end

    * Each source's PWL is altered in place. alterparam would need a reset, which sets the whole
    * netlist up again and took as long as the transient. RE and the odd D pins start high.
    foreach class a d we re
      let t1 = e2c - probe_{$class}2
      let t2 = e3c - probe_{$class}3
      let t3 = 20e-9
      if $mode = 1
        let t1 = e2c - 1.5e-9
        let t2 = e2c + probe_{$class}2
        let t3 = e3c + probe_{$class}3
      end
      let p1 = t1 + edgec
      let p2 = t2 + edgec
      let p3 = t3 + edgec
      let first = start_$class
      let second = vsup - first
      alter @v{$class}[pwl] = [ 0 $&first $&t1 $&first $&p1 $&second $&t2 $&second $&p2 $&first $&t3 $&first $&p3 $&second ]
    end
    let t1 = e2c - probe_d2
    let t2 = e3c - probe_d3
    let t3 = 20e-9
    if $mode = 1
      let t1 = e2c - 1.5e-9
      let t2 = e2c + probe_d2
      let t3 = e3c + probe_d3
    end
    let p1 = t1 + edgec
    let p2 = t2 + edgec
    let p3 = t3 + edgec
    alter @vdb[pwl] = [ 0 $&vsup $&t1 $&vsup $&p1 0 $&t2 0 $&p2 $&vsup $&t3 $&vsup $&p3 0 ]
    tran 20p $&tstopc
    meas tran clock2 when v(clk)=$&half rise=2
    meas tran clock3 when v(clk)=$&half rise=3
    meas tran wlen2 when v(wlen)=$&low rise=2
    meas tran wlen3 when v(wlen)=$&low rise=3
    let end2 = clock2 + highc
    let end3 = clock3 + highc

    * The predecoded lines must settle before WEN or REN reaches 10% of VDD at the far end of the driver
    * column. A run that misses a capture may raise neither, so that time is taken after WLEN as the
    * run at the pass bound gives it.
    let reference = 0
    if $mode = 0
      if step = 0
        let reference = 1
      end
    end
    if reference = 1
      meas tran enable2 when v(xdec.wen)=$&low rise=1 from=$&clock2
      meas tran enable3 when v(xdec.ren)=$&low rise=1 from=$&clock3
      let offset2 = enable2 - wlen2
      let offset3 = enable3 - wlen3
      if offset2 le 0 or offset3 le 0
        echo "Error: WEN or REN does not rise after WLEN at the pass bound"
        let broken = 1
      end
    end
    let window2 = (time ge wlen2 + offset2) and (time le end2)
    let window3 = (time ge wlen3 + offset3) and (time le end3)
    let early2 = (time ge wlen2) and (time le end2)
    let early3 = (time ge wlen3) and (time le end3)

    * A capture passes when the node lies within 10% of its rail from its reference to the CLK fall:
    * the predecoded lines at row 15's driver from WEN or REN there, the latched WE, RE and D from
    * WLEN, which is earlier than the write window that D serves.
    let ok_a2 = 1
    let ok_a3 = 1
    let ok_d2 = 1
    let ok_d3 = 1
    let ok_we2 = 1
    let ok_we3 = 1
    let ok_re2 = 1
    let ok_re3 = 1
    let worst = vecmax(v(xdec.pa0) * window2)
    if worst gt low
      let ok_a2 = 0
    end
    let worst = vecmin(v(xdec.pa0) + vsup*(1 - window3))
    if worst lt high
      let ok_a3 = 0
    end
    let worst = vecmax(v(xdec.pa1) * window2)
    if worst gt low
      let ok_a2 = 0
    end
    let worst = vecmax(v(xdec.pa1) * window3)
    if worst gt low
      let ok_a3 = 0
    end
    let worst = vecmax(v(xdec.pa2) * window2)
    if worst gt low
      let ok_a2 = 0
    end
    let worst = vecmax(v(xdec.pa2) * window3)
    if worst gt low
      let ok_a3 = 0
    end
    let worst = vecmin(v(xdec.pa3) + vsup*(1 - window2))
    if worst lt high
      let ok_a2 = 0
    end
    let worst = vecmax(v(xdec.pa3) * window3)
    if worst gt low
      let ok_a3 = 0
    end
    let worst = vecmax(v(xdec.pb0) * window2)
    if worst gt low
      let ok_a2 = 0
    end
    let worst = vecmin(v(xdec.pb0) + vsup*(1 - window3))
    if worst lt high
      let ok_a3 = 0
    end
    let worst = vecmax(v(xdec.pb1) * window2)
    if worst gt low
      let ok_a2 = 0
    end
    let worst = vecmax(v(xdec.pb1) * window3)
    if worst gt low
      let ok_a3 = 0
    end
    let worst = vecmax(v(xdec.pb2) * window2)
    if worst gt low
      let ok_a2 = 0
    end
    let worst = vecmax(v(xdec.pb2) * window3)
    if worst gt low
      let ok_a3 = 0
    end
    let worst = vecmin(v(xdec.pb3) + vsup*(1 - window2))
    if worst lt high
      let ok_a2 = 0
    end
    let worst = vecmax(v(xdec.pb3) * window3)
    if worst gt low
      let ok_a3 = 0
    end
    let worst = vecmin(v(dcol0) + vsup*(1 - early2))
    if worst lt high
      let ok_d2 = 0
    end
    let worst = vecmax(v(dcol0) * early3)
    if worst gt low
      let ok_d3 = 0
    end
    let worst = vecmax(v(dcol1) * early2)
    if worst gt low
      let ok_d2 = 0
    end
    let worst = vecmin(v(dcol1) + vsup*(1 - early3))
    if worst lt high
      let ok_d3 = 0
    end
    let worst = vecmin(v(dcol2) + vsup*(1 - early2))
    if worst lt high
      let ok_d2 = 0
    end
    let worst = vecmax(v(dcol2) * early3)
    if worst gt low
      let ok_d3 = 0
    end
    let worst = vecmax(v(dcol3) * early2)
    if worst gt low
      let ok_d2 = 0
    end
    let worst = vecmin(v(dcol3) + vsup*(1 - early3))
    if worst lt high
      let ok_d3 = 0
    end
    let worst = vecmin(v(dcol4) + vsup*(1 - early2))
    if worst lt high
      let ok_d2 = 0
    end
    let worst = vecmax(v(dcol4) * early3)
    if worst gt low
      let ok_d3 = 0
    end
    let worst = vecmax(v(dcol5) * early2)
    if worst gt low
      let ok_d2 = 0
    end
    let worst = vecmin(v(dcol5) + vsup*(1 - early3))
    if worst lt high
      let ok_d3 = 0
    end
    let worst = vecmin(v(dcol6) + vsup*(1 - early2))
    if worst lt high
      let ok_d2 = 0
    end
    let worst = vecmax(v(dcol6) * early3)
    if worst gt low
      let ok_d3 = 0
    end
    let worst = vecmax(v(dcol7) * early2)
    if worst gt low
      let ok_d2 = 0
    end
    let worst = vecmin(v(dcol7) + vsup*(1 - early3))
    if worst lt high
      let ok_d3 = 0
    end
    let worst = vecmin(v(dcol8) + vsup*(1 - early2))
    if worst lt high
      let ok_d2 = 0
    end
    let worst = vecmax(v(dcol8) * early3)
    if worst gt low
      let ok_d3 = 0
    end
    let worst = vecmax(v(dcol9) * early2)
    if worst gt low
      let ok_d2 = 0
    end
    let worst = vecmin(v(dcol9) + vsup*(1 - early3))
    if worst lt high
      let ok_d3 = 0
    end
    let worst = vecmin(v(dcol10) + vsup*(1 - early2))
    if worst lt high
      let ok_d2 = 0
    end
    let worst = vecmax(v(dcol10) * early3)
    if worst gt low
      let ok_d3 = 0
    end
    let worst = vecmax(v(dcol11) * early2)
    if worst gt low
      let ok_d2 = 0
    end
    let worst = vecmin(v(dcol11) + vsup*(1 - early3))
    if worst lt high
      let ok_d3 = 0
    end
    let worst = vecmin(v(dcol12) + vsup*(1 - early2))
    if worst lt high
      let ok_d2 = 0
    end
    let worst = vecmax(v(dcol12) * early3)
    if worst gt low
      let ok_d3 = 0
    end
    let worst = vecmax(v(dcol13) * early2)
    if worst gt low
      let ok_d2 = 0
    end
    let worst = vecmin(v(dcol13) + vsup*(1 - early3))
    if worst lt high
      let ok_d3 = 0
    end
    let worst = vecmin(v(dcol14) + vsup*(1 - early2))
    if worst lt high
      let ok_d2 = 0
    end
    let worst = vecmax(v(dcol14) * early3)
    if worst gt low
      let ok_d3 = 0
    end
    let worst = vecmax(v(dcol15) * early2)
    if worst gt low
      let ok_d2 = 0
    end
    let worst = vecmin(v(dcol15) + vsup*(1 - early3))
    if worst lt high
      let ok_d3 = 0
    end
    let worst = vecmin(v(wer) + vsup*(1 - early2))
    if worst lt high
      let ok_we2 = 0
    end
    let worst = vecmax(v(wer) * early3)
    if worst gt low
      let ok_we3 = 0
    end
    let worst = vecmax(v(rer) * early2)
    if worst gt low
      let ok_re2 = 0
    end
    let worst = vecmin(v(rer) + vsup*(1 - early3))
    if worst lt high
      let ok_re3 = 0
    end

    let confirmed = 1
    foreach var a2 a3 d2 d3 we2 we3 re2 re3
      let verdict = ok_$var
      if step = 0
        if verdict = 0
          echo "Error: search $mode of $var fails at its pass bound"
          let broken = 1
        end
      end
      if step gt 8
        if verdict = 0
          let guard_$var = guard_$var + 20e-12
          let confirmed = 0
        end
      end
      if step = 1
        if verdict = 1
          echo "Error: search $mode of $var passes at its fail bound"
          let broken = 1
        end
      end
      if step gt 1
        if step lt 9
          if verdict = 1
            let pass_$var = probe_$var
          else
            let fail_$var = probe_$var
          end
        end
      end
    end
    if step gt 8
      if confirmed = 1
        let last = step
      else
        if step = last
          echo "Error: search $mode is not confirmed 60 ps past the bounds it found"
          let broken = 1
        end
      end
    end
    let step = step + 1
  end

  * the figure at the pins, from the confirming run; RE starts high, so its edges come the other way
  let worst = -1
  meas tran first when v(a0)=$&half rise=1
  meas tran second when v(a0)=$&half fall=1
  let edge2 = clock2 - first
  let edge3 = clock3 - second
  if $mode = 1
    meas tran third when v(a0)=$&half rise=2
    let edge2 = second - clock2
    let edge3 = third - clock3
  end
  let class = edge2
  if edge3 gt class
    let class = edge3
  end
  if class gt worst
    let worst = class
  end
  let class = class*1e9
  if broken = 0
    if $mode = 0
      echo "setup_a_ns = $&class"
    else
      echo "hold_a_ns = $&class"
    end
  end
  meas tran first when v(d0)=$&half rise=1
  meas tran second when v(d0)=$&half fall=1
  let edge2 = clock2 - first
  let edge3 = clock3 - second
  if $mode = 1
    meas tran third when v(d0)=$&half rise=2
    let edge2 = second - clock2
    let edge3 = third - clock3
  end
  let class = edge2
  if edge3 gt class
    let class = edge3
  end
  if class gt worst
    let worst = class
  end
  let class = class*1e9
  if broken = 0
    if $mode = 0
      echo "setup_d_ns = $&class"
    else
      echo "hold_d_ns = $&class"
    end
  end
  meas tran first when v(we)=$&half rise=1
  meas tran second when v(we)=$&half fall=1
  let edge2 = clock2 - first
  let edge3 = clock3 - second
  if $mode = 1
    meas tran third when v(we)=$&half rise=2
    let edge2 = second - clock2
    let edge3 = third - clock3
  end
  let class = edge2
  if edge3 gt class
    let class = edge3
  end
  if class gt worst
    let worst = class
  end
  let class = class*1e9
  if broken = 0
    if $mode = 0
      echo "setup_we_ns = $&class"
    else
      echo "hold_we_ns = $&class"
    end
  end
  meas tran first when v(re)=$&half fall=1
  meas tran second when v(re)=$&half rise=1
  let edge2 = clock2 - first
  let edge3 = clock3 - second
  if $mode = 1
    meas tran third when v(re)=$&half fall=2
    let edge2 = second - clock2
    let edge3 = third - clock3
  end
  let class = edge2
  if edge3 gt class
    let class = edge3
  end
  if class gt worst
    let worst = class
  end
  let class = class*1e9
  if broken = 0
    if $mode = 0
      echo "setup_re_ns = $&class"
    else
      echo "hold_re_ns = $&class"
    end
  end
  let worst = worst*1e9
  if broken = 0
    if $mode = 0
      echo "setup_ns = $&worst"
    else
      echo "hold_ns = $&worst"
    end
  end
end
.endc
.end
