port_timing: setup and hold of A, D, WE and RE at the input registers, with control, decoder and columns as loads
.param vdd=1.8
.param e1=1n e2=3.5n e3=6n tstop=7.5n edge=50p
* data changes of each input class, set by the search below
.param t1_a=2n t2_a=4.5n t3_a=9n
.param t1_d=2n t2_d=4.5n t3_d=9n
.param t1_we=2n t2_we=4.5n t3_we=9n
.param t1_re=2n t2_re=4.5n t3_re=9n
.csparam vsup={vdd} e2c={e2} e3c={e3} tstopc={tstop}

.include ../spice/butwing.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/replica.spice
.include ../spice/column_io.spice
.include ../bench/critical_array.spice

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* clock: the first edge loads 0 into every register, the second captures 1 and the third 0
Vclk clk_in 0 pwl(0 0 {e1} 0 {e1+edge} {vdd} {e1+1.2n} {vdd} {e1+1.2n+edge} 0 {e2} 0 {e2+edge} {vdd} {e2+1.2n} {vdd} {e2+1.2n+edge} 0 {e3} 0 {e3+edge} {vdd} {e3+1.2n} {vdd} {e3+1.2n+edge} 0)
Xbufclk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_4

* inputs, each from its own kit buffer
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

Xdut clk we re a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 butwing

* every Q loads a kit register
Xqreg0 0 q0 0 0 vio vio qreg0 sky130_fd_sc_hd__dfxtp_1
Xqreg1 0 q1 0 0 vio vio qreg1 sky130_fd_sc_hd__dfxtp_1
Xqreg2 0 q2 0 0 vio vio qreg2 sky130_fd_sc_hd__dfxtp_1
Xqreg3 0 q3 0 0 vio vio qreg3 sky130_fd_sc_hd__dfxtp_1
Xqreg4 0 q4 0 0 vio vio qreg4 sky130_fd_sc_hd__dfxtp_1
Xqreg5 0 q5 0 0 vio vio qreg5 sky130_fd_sc_hd__dfxtp_1
Xqreg6 0 q6 0 0 vio vio qreg6 sky130_fd_sc_hd__dfxtp_1
Xqreg7 0 q7 0 0 vio vio qreg7 sky130_fd_sc_hd__dfxtp_1
Xqreg8 0 q8 0 0 vio vio qreg8 sky130_fd_sc_hd__dfxtp_1
Xqreg9 0 q9 0 0 vio vio qreg9 sky130_fd_sc_hd__dfxtp_1
Xqreg10 0 q10 0 0 vio vio qreg10 sky130_fd_sc_hd__dfxtp_1
Xqreg11 0 q11 0 0 vio vio qreg11 sky130_fd_sc_hd__dfxtp_1
Xqreg12 0 q12 0 0 vio vio qreg12 sky130_fd_sc_hd__dfxtp_1
Xqreg13 0 q13 0 0 vio vio qreg13 sky130_fd_sc_hd__dfxtp_1
Xqreg14 0 q14 0 0 vio vio qreg14 sky130_fd_sc_hd__dfxtp_1
Xqreg15 0 q15 0 0 vio vio qreg15 sky130_fd_sc_hd__dfxtp_1

.control
save v(clk) v(a0) v(d15) v(we) v(re) v(xdut.ar0) v(xdut.ar1) v(xdut.ar2) v(xdut.ar3) v(xdut.dr0) v(xdut.dr1) v(xdut.dr2) v(xdut.dr3) v(xdut.dr4) v(xdut.dr5) v(xdut.dr6) v(xdut.dr7) v(xdut.dr8) v(xdut.dr9) v(xdut.dr10) v(xdut.dr11) v(xdut.dr12) v(xdut.dr13) v(xdut.dr14) v(xdut.dr15) v(xdut.wer) v(xdut.rer)
option klu
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let broken = 0

* clock-to-Q of each register, kept in the constant plot across runs
foreach reg ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 wer rer
  let cq2_$reg = 0
  let cq3_$reg = 0
end

* Each search runs the pass bound, the fail bound, eight bisection steps and the pass bound it ends on.
* Every class and both edges are searched at once: the second clock edge captures 1, the third 0.
foreach mode 0 1
  if $mode = 0
    let passbound = 1.5e-9
  else
    let passbound = 1e-9
  end
  foreach var a2 a3 d2 d3 we2 we3 re2 re3
    let pass_$var = passbound
    let fail_$var = -0.5e-9
  end
  let step = 0
  while step lt 11
    foreach var a2 a3 d2 d3 we2 we3 re2 re3
      let probe_$var = (pass_$var + fail_$var)/2
      if step eq 0 or step eq 10
        let probe_$var = pass_$var
      end
      if step eq 1
        let probe_$var = fail_$var
      end
    end
    foreach class a d we re
      if $mode = 0
        let t1 = e2c - probe_{$class}2
        let t2 = e3c - probe_{$class}3
        let t3 = 9e-9
      else
        let t1 = 2e-9
        let t2 = e2c + probe_{$class}2
        let t3 = e3c + probe_{$class}3
      end
      alterparam t1_$class = $&t1
      alterparam t2_$class = $&t2
      alterparam t3_$class = $&t3
    end
    reset
    tran 10p $&tstopc
    meas tran clock2 when v(clk)=$&half rise=2
    meas tran clock3 when v(clk)=$&half rise=3

    * clock-to-Q of every register, from the run at the setup pass bound
    if $mode = 0 and step eq 0
      foreach reg ar0 ar1 ar2 ar3
        meas tran level3 find v(xdut.$reg) at=$&e3c
        meas tran levelend find v(xdut.$reg) at=$&tstopc
        if level3 lt high or levelend gt low
          echo "Error: register $reg missed 1 or 0 with 1.5 ns of setup"
          let broken = 1
          let cq2_$reg = 0
          let cq3_$reg = 0
        else
          meas tran rise2 when v(xdut.$reg)=$&half rise=1 from=$&clock2
          meas tran fall3 when v(xdut.$reg)=$&half fall=1 from=$&clock3
          let cq2_$reg = rise2 - clock2
          let cq3_$reg = fall3 - clock3
        end
      end
      foreach reg dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
        meas tran level3 find v(xdut.$reg) at=$&e3c
        meas tran levelend find v(xdut.$reg) at=$&tstopc
        if level3 lt high or levelend gt low
          echo "Error: register $reg missed 1 or 0 with 1.5 ns of setup"
          let broken = 1
          let cq2_$reg = 0
          let cq3_$reg = 0
        else
          meas tran rise2 when v(xdut.$reg)=$&half rise=1 from=$&clock2
          meas tran fall3 when v(xdut.$reg)=$&half fall=1 from=$&clock3
          let cq2_$reg = rise2 - clock2
          let cq3_$reg = fall3 - clock3
        end
      end
      foreach reg wer
        meas tran level3 find v(xdut.$reg) at=$&e3c
        meas tran levelend find v(xdut.$reg) at=$&tstopc
        if level3 lt high or levelend gt low
          echo "Error: register $reg missed 1 or 0 with 1.5 ns of setup"
          let broken = 1
          let cq2_$reg = 0
          let cq3_$reg = 0
        else
          meas tran rise2 when v(xdut.$reg)=$&half rise=1 from=$&clock2
          meas tran fall3 when v(xdut.$reg)=$&half fall=1 from=$&clock3
          let cq2_$reg = rise2 - clock2
          let cq3_$reg = fall3 - clock3
        end
      end
      foreach reg rer
        meas tran level3 find v(xdut.$reg) at=$&e3c
        meas tran levelend find v(xdut.$reg) at=$&tstopc
        if level3 lt high or levelend gt low
          echo "Error: register $reg missed 1 or 0 with 1.5 ns of setup"
          let broken = 1
          let cq2_$reg = 0
          let cq3_$reg = 0
        else
          meas tran rise2 when v(xdut.$reg)=$&half rise=1 from=$&clock2
          meas tran fall3 when v(xdut.$reg)=$&half fall=1 from=$&clock3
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
      meas tran crossed find v(xdut.$reg) at=$&deadline
      meas tran held find v(xdut.$reg) at=$&e3c
      if crossed lt half or held lt high
        let ok_a2 = 0
      end
      let deadline = clock3 + 1.1*cq3_$reg
      meas tran crossed find v(xdut.$reg) at=$&deadline
      meas tran held find v(xdut.$reg) at=$&tstopc
      if crossed gt half or held gt low
        let ok_a3 = 0
      end
    end
    let ok_d2 = 1
    let ok_d3 = 1
    foreach reg dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
      let deadline = clock2 + 1.1*cq2_$reg
      meas tran crossed find v(xdut.$reg) at=$&deadline
      meas tran held find v(xdut.$reg) at=$&e3c
      if crossed lt half or held lt high
        let ok_d2 = 0
      end
      let deadline = clock3 + 1.1*cq3_$reg
      meas tran crossed find v(xdut.$reg) at=$&deadline
      meas tran held find v(xdut.$reg) at=$&tstopc
      if crossed gt half or held gt low
        let ok_d3 = 0
      end
    end
    let ok_we2 = 1
    let ok_we3 = 1
    foreach reg wer
      let deadline = clock2 + 1.1*cq2_$reg
      meas tran crossed find v(xdut.$reg) at=$&deadline
      meas tran held find v(xdut.$reg) at=$&e3c
      if crossed lt half or held lt high
        let ok_we2 = 0
      end
      let deadline = clock3 + 1.1*cq3_$reg
      meas tran crossed find v(xdut.$reg) at=$&deadline
      meas tran held find v(xdut.$reg) at=$&tstopc
      if crossed gt half or held gt low
        let ok_we3 = 0
      end
    end
    let ok_re2 = 1
    let ok_re3 = 1
    foreach reg rer
      let deadline = clock2 + 1.1*cq2_$reg
      meas tran crossed find v(xdut.$reg) at=$&deadline
      meas tran held find v(xdut.$reg) at=$&e3c
      if crossed lt half or held lt high
        let ok_re2 = 0
      end
      let deadline = clock3 + 1.1*cq3_$reg
      meas tran crossed find v(xdut.$reg) at=$&deadline
      meas tran held find v(xdut.$reg) at=$&tstopc
      if crossed gt half or held gt low
        let ok_re3 = 0
      end
    end

    foreach var a2 a3 d2 d3 we2 we3 re2 re3
      if step eq 0 or step eq 10
        if ok_$var eq 0
          echo "Error: search $mode of $var fails at its pass bound, step $&step"
          let broken = 1
        end
      end
      if step eq 1 and ok_$var eq 1
        echo "Error: search $mode of $var passes at its fail bound"
        let broken = 1
      end
      if step gt 1 and step lt 10
        if ok_$var eq 1
          let pass_$var = probe_$var
        else
          let fail_$var = probe_$var
        end
      end
    end
    let step = step + 1
  end

  * the figure at the pins, from the last run at the bounds found
  let worst = -1
  meas tran rise1 when v(a0)=$&half rise=1
  meas tran fall1 when v(a0)=$&half fall=1
  if $mode = 0
    let edge2 = clock2 - rise1
    let edge3 = clock3 - fall1
  else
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
  if broken eq 0 and $mode = 0
    echo "setup_a_ns = $&class"
  end
  if broken eq 0 and $mode = 1
    echo "hold_a_ns = $&class"
  end
  meas tran rise1 when v(d15)=$&half rise=1
  meas tran fall1 when v(d15)=$&half fall=1
  if $mode = 0
    let edge2 = clock2 - rise1
    let edge3 = clock3 - fall1
  else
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
  if broken eq 0 and $mode = 0
    echo "setup_d_ns = $&class"
  end
  if broken eq 0 and $mode = 1
    echo "hold_d_ns = $&class"
  end
  meas tran rise1 when v(we)=$&half rise=1
  meas tran fall1 when v(we)=$&half fall=1
  if $mode = 0
    let edge2 = clock2 - rise1
    let edge3 = clock3 - fall1
  else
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
  if broken eq 0 and $mode = 0
    echo "setup_we_ns = $&class"
  end
  if broken eq 0 and $mode = 1
    echo "hold_we_ns = $&class"
  end
  meas tran rise1 when v(re)=$&half rise=1
  meas tran fall1 when v(re)=$&half fall=1
  if $mode = 0
    let edge2 = clock2 - rise1
    let edge3 = clock3 - fall1
  else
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
  if broken eq 0 and $mode = 0
    echo "setup_re_ns = $&class"
  end
  if broken eq 0 and $mode = 1
    echo "hold_re_ns = $&class"
  end
  let worst = worst*1e9
  if broken eq 0 and $mode = 0
    echo "setup_ns = $&worst"
  end
  if broken eq 0 and $mode = 1
    echo "hold_ns = $&worst"
  end
end
.endc
.end
