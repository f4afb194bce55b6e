port_timing: setup and hold of A, D, WE and RE at control's input registers with their clock buffer, wires and loads
.param vdd=1.8
.param e1=0.5n e2=2.5n e3=4.5n tstop=6n edge=50p
* data changes of each input class, set by the search below
.param t1_a=1n t2_a=3n t3_a=9n
.param t1_d=1n t2_d=3n t3_d=9n
.param t1_we=1n t2_we=3n t3_we=9n
.param t1_re=1n t2_re=3n t3_re=9n
.csparam vsup={vdd} e2c={e2} e3c={e3} tstopc={tstop} edgec={edge}

.include ../spice/control.spice

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* clock: the first edge loads 0 into every register, the second captures 1 and the third 0
Vclk clk_in 0 pwl(0 0 {e1} 0 {e1+edge} {vdd} {e1+1n} {vdd} {e1+1n+edge} 0 {e2} 0 {e2+edge} {vdd} {e2+1n} {vdd} {e2+1n+edge} 0 {e3} 0 {e3+edge} {vdd} {e3+1n} {vdd} {e3+1n+edge} 0)
Xbufclk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_4

* inputs, each pin from its own kit buffer
Va a_in 0 pwl(0 0 {t1_a} 0 {t1_a+edge} {vdd} {t2_a} {vdd} {t2_a+edge} 0 {t3_a} 0 {t3_a+edge} {vdd})
Vd d_in 0 pwl(0 0 {t1_d} 0 {t1_d+edge} {vdd} {t2_d} {vdd} {t2_d+edge} 0 {t3_d} 0 {t3_d+edge} {vdd})
Vwe we_in 0 pwl(0 0 {t1_we} 0 {t1_we+edge} {vdd} {t2_we} {vdd} {t2_we+edge} 0 {t3_we} 0 {t3_we+edge} {vdd})
Vre re_in 0 pwl(0 0 {t1_re} 0 {t1_re+edge} {vdd} {t2_re} {vdd} {t2_re+edge} 0 {t3_re} 0 {t3_re+edge} {vdd})
Xbufwe we_in 0 0 vio vio we sky130_fd_sc_hd__buf_2
Xbufre re_in 0 0 vio vio re sky130_fd_sc_hd__buf_2
Xbufa0 a_in 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
Xbufa1 a_in 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
Xbufa2 a_in 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
Xbufa3 a_in 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
Xbufd0 d_in 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
Xbufd1 d_in 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
Xbufd2 d_in 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
Xbufd3 d_in 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
Xbufd4 d_in 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
Xbufd5 d_in 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
Xbufd6 d_in 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
Xbufd7 d_in 0 0 vio vio d7 sky130_fd_sc_hd__buf_2
Xbufd8 d_in 0 0 vio vio d8 sky130_fd_sc_hd__buf_2
Xbufd9 d_in 0 0 vio vio d9 sky130_fd_sc_hd__buf_2
Xbufd10 d_in 0 0 vio vio d10 sky130_fd_sc_hd__buf_2
Xbufd11 d_in 0 0 vio vio d11 sky130_fd_sc_hd__buf_2
Xbufd12 d_in 0 0 vio vio d12 sky130_fd_sc_hd__buf_2
Xbufd13 d_in 0 0 vio vio d13 sky130_fd_sc_hd__buf_2
Xbufd14 d_in 0 0 vio vio d14 sky130_fd_sc_hd__buf_2
Xbufd15 d_in 0 0 vio vio d15 sky130_fd_sc_hd__buf_2

Xregisters clk we re a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 wer rer clki vdd 0 control_registers

* the rest of control on the internal clock, each gate's other input as it stands at the rising edge
Xclock_delay clki clock_delay vdd 0 inv
Xclock_wlen clki 0 clock_wlen vdd 0 nand2
Xclock_precharge clki 0 clock_precharge vdd 0 nor2
Xclock_sense clki 0 clock_sense vdd 0 sense_enable

* the decoder's gates on the registered address, WE and RE, and control's write gate
Xaddress0_inv ar0 address0_b vdd 0 inv
Xaddress0_nand_a ar0 vdd address0_x vdd 0 nand2
Xaddress0_nand_b ar0 vdd address0_y vdd 0 nand2
Xaddress1_inv ar1 address1_b vdd 0 inv
Xaddress1_nand_a ar1 vdd address1_x vdd 0 nand2
Xaddress1_nand_b ar1 vdd address1_y vdd 0 nand2
Xaddress2_inv ar2 address2_b vdd 0 inv
Xaddress2_nand_a ar2 vdd address2_x vdd 0 nand2
Xaddress2_nand_b ar2 vdd address2_y vdd 0 nand2
Xaddress3_inv ar3 address3_b vdd 0 inv
Xaddress3_nand_a ar3 vdd address3_x vdd 0 nand2
Xaddress3_nand_b ar3 vdd address3_y vdd 0 nand2
Xwe_inv wer we_b vdd 0 inv
Xwe_wen vdd wer we_wen vdd 0 nand2
Xwe_write wer vdd we_write vdd 0 nand2
Xre_ren vdd rer vdd re_ren vdd 0 nand3

* registered data up to the write drivers, 15 um as in the top, drivers idle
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
save v(clk) v(a0) v(d15) v(we) v(re) v(ar0) v(ar1) v(ar2) v(ar3) v(dr0) v(dr1) v(dr2) v(dr3) v(dr4) v(dr5) v(dr6) v(dr7) v(dr8) v(dr9) v(dr10) v(dr11) v(dr12) v(dr13) v(dr14) v(dr15) v(wer) v(rer)
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let broken = 0

* clock-to-Q of each register, kept in the constant plot across runs
foreach reg ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 wer rer
  let cq2_$reg = 0
  let cq3_$reg = 0
end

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
    * netlist up again and took as long as the transient.
    foreach class a d we re
      let t1 = e2c - probe_{$class}2
      let t2 = e3c - probe_{$class}3
      let t3 = 9e-9
      if $mode = 1
        let t1 = e2c - 1.5e-9
        let t2 = e2c + probe_{$class}2
        let t3 = e3c + probe_{$class}3
      end
      let p1 = t1 + edgec
      let p2 = t2 + edgec
      let p3 = t3 + edgec
      alter @v{$class}[pwl] = [ 0 0 $&t1 0 $&p1 $&vsup $&t2 $&vsup $&p2 0 $&t3 0 $&p3 $&vsup ]
    end
    tran 20p $&tstopc
    meas tran clock2 when v(clk)=$&half rise=2
    meas tran clock3 when v(clk)=$&half rise=3

    * clock-to-Q of every register, from the run at the setup pass bound
    let reference = 0
    if $mode = 0
      if step = 0
        let reference = 1
      end
    end
    if reference = 1
      foreach reg ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 wer rer
        meas tran level3 find v($reg) at=$&e3c
        meas tran levelend find v($reg) at=$&tstopc
        let missed = 0
        if level3 lt high
          let missed = 1
        end
        if levelend gt low
          let missed = 1
        end
        if missed = 1
          echo "Error: register $reg missed 1 or 0 with 1 ns of setup"
          let broken = 1
        else
          meas tran rise2 when v($reg)=$&half rise=1 from=$&clock2
          meas tran fall3 when v($reg)=$&half fall=1 from=$&clock3
          let cq2_$reg = rise2 - clock2
          let cq3_$reg = fall3 - clock3
        end
      end
    end

    * A register passes an edge when its Q crosses VDD/2 within 110% of its clock-to-Q and is
    * within 10% of the rail before the next edge (or at the end).
    let ok_a2 = 1
    let ok_a3 = 1
    foreach reg ar0 ar1 ar2 ar3
      let deadline = clock2 + 1.1*cq2_$reg
      meas tran crossed find v($reg) at=$&deadline
      meas tran held find v($reg) at=$&e3c
      if crossed lt half
        let ok_a2 = 0
      end
      if held lt high
        let ok_a2 = 0
      end
      let deadline = clock3 + 1.1*cq3_$reg
      meas tran crossed find v($reg) at=$&deadline
      meas tran held find v($reg) at=$&tstopc
      if crossed gt half
        let ok_a3 = 0
      end
      if held gt low
        let ok_a3 = 0
      end
    end
    let ok_d2 = 1
    let ok_d3 = 1
    foreach reg dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
      let deadline = clock2 + 1.1*cq2_$reg
      meas tran crossed find v($reg) at=$&deadline
      meas tran held find v($reg) at=$&e3c
      if crossed lt half
        let ok_d2 = 0
      end
      if held lt high
        let ok_d2 = 0
      end
      let deadline = clock3 + 1.1*cq3_$reg
      meas tran crossed find v($reg) at=$&deadline
      meas tran held find v($reg) at=$&tstopc
      if crossed gt half
        let ok_d3 = 0
      end
      if held gt low
        let ok_d3 = 0
      end
    end
    let ok_we2 = 1
    let ok_we3 = 1
    foreach reg wer
      let deadline = clock2 + 1.1*cq2_$reg
      meas tran crossed find v($reg) at=$&deadline
      meas tran held find v($reg) at=$&e3c
      if crossed lt half
        let ok_we2 = 0
      end
      if held lt high
        let ok_we2 = 0
      end
      let deadline = clock3 + 1.1*cq3_$reg
      meas tran crossed find v($reg) at=$&deadline
      meas tran held find v($reg) at=$&tstopc
      if crossed gt half
        let ok_we3 = 0
      end
      if held gt low
        let ok_we3 = 0
      end
    end
    let ok_re2 = 1
    let ok_re3 = 1
    foreach reg rer
      let deadline = clock2 + 1.1*cq2_$reg
      meas tran crossed find v($reg) at=$&deadline
      meas tran held find v($reg) at=$&e3c
      if crossed lt half
        let ok_re2 = 0
      end
      if held lt high
        let ok_re2 = 0
      end
      let deadline = clock3 + 1.1*cq3_$reg
      meas tran crossed find v($reg) at=$&deadline
      meas tran held find v($reg) at=$&tstopc
      if crossed gt half
        let ok_re3 = 0
      end
      if held gt low
        let ok_re3 = 0
      end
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

  * the figure at the pins, from the confirming run
  let worst = -1
  meas tran rise1 when v(a0)=$&half rise=1
  meas tran fall1 when v(a0)=$&half fall=1
  let edge2 = clock2 - rise1
  let edge3 = clock3 - fall1
  if $mode = 1
    meas tran rise2 when v(a0)=$&half rise=2
    let edge2 = fall1 - clock2
    let edge3 = rise2 - clock3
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
  meas tran rise1 when v(d15)=$&half rise=1
  meas tran fall1 when v(d15)=$&half fall=1
  let edge2 = clock2 - rise1
  let edge3 = clock3 - fall1
  if $mode = 1
    meas tran rise2 when v(d15)=$&half rise=2
    let edge2 = fall1 - clock2
    let edge3 = rise2 - clock3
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
  meas tran rise1 when v(we)=$&half rise=1
  meas tran fall1 when v(we)=$&half fall=1
  let edge2 = clock2 - rise1
  let edge3 = clock3 - fall1
  if $mode = 1
    meas tran rise2 when v(we)=$&half rise=2
    let edge2 = fall1 - clock2
    let edge3 = rise2 - clock3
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
  meas tran rise1 when v(re)=$&half rise=1
  meas tran fall1 when v(re)=$&half fall=1
  let edge2 = clock2 - rise1
  let edge3 = clock3 - fall1
  if $mode = 1
    meas tran rise2 when v(re)=$&half rise=2
    let edge2 = fall1 - clock2
    let edge3 = rise2 - clock3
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
