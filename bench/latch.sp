SUMAC input latch: setup and hold against the closing CLK edge

* Times are taken at the core's CLK pin and at the latch's D pin, both at VDD/2, since the
* controller's SDC counts from the clock at the macro's CLK pin. The latch clocks come from the
* core's own timing block with all 26 latches on them.
.param vdd=1.8
.param rsource=200

.param t_clock=3.5n
.options noinit

.include ../build/bench/port_buffers.spice

* supply
Vdd vdd 0 {vdd}

* CLK as the macro bench drives it, rising once
Vclk clk_src 0 pwl(0 0 {t_clock} 0 {t_clock+0.1n} {vdd})
Rclk clk_src clk {rsource}

* Data from the controller's port buffers, buf_2 on the address and buf_6 on WE (as routed). Each
* port carries 8 fF of wire, the SDC's 10 fF port load less the latch's own input. Each trial
* alters both sources without a reset, which would parse the circuit again: A0's or WE's data
* switches at the trial's time and the other stays low.
Vda da_src 0 pwl(0 0 1n 0)
Rda da_src da_in {rsource}
Xport_a da_in 0 0 vdd vdd da sky130_fd_sc_hd__buf_2
Cwire_a da 0 8f
Vdwe dwe_src 0 pwl(0 0 1n 0)
Rdwe dwe_src dwe_in {rsource}
Xport_we dwe_in 0 0 vdd vdd dwe sky130_fd_sc_hd__buf_6
Cwire_we dwe 0 8f

* latches under test, loaded as A0 and WE are in the core
Xlatch_a0 da clkl clklb a0_l vdd 0 sumac_latch
Xlatch_we dwe clkl clklb we_l vdd 0 sumac_latch
Xpredecode a0_l a1_l pl0 pl1 pl2 pl3 vdd 0 sumac_predecode
Cpl0 pl0 0 6.6f
Cpl1 pl1 0 6.6f
Cpl2 pl2 0 6.6f
Cpl3 pl3 0 6.6f
Xtiming clk we_l ce_l clkl clklb preb ren drwl sae wen trbl vdd 0 sumac_timing
Cclkl clkl 0 9f
Cclklb clklb 0 9f
Cpreb preb 0 21.368f
Cren ren 0 6.6f
Cdrwl drwl 0 21.368f
Csae sae 0 21.368f
Cwen wen 0 21.368f
Ctrbl trbl 0 11.3f

* the other 24 latches on the latch clocks, inputs low
Xlatch_a1 0 clkl clklb a1_l vdd 0 sumac_latch
Xlatch_a2 0 clkl clklb a2_l vdd 0 sumac_latch
Xlatch_a3 0 clkl clklb a3_l vdd 0 sumac_latch
Xlatch_ce 0 clkl clklb ce_l vdd 0 sumac_latch
Xlatch_d0 0 clkl clklb d0_l vdd 0 sumac_latch
Xlatch_d1 0 clkl clklb d1_l vdd 0 sumac_latch
Xlatch_d2 0 clkl clklb d2_l vdd 0 sumac_latch
Xlatch_d3 0 clkl clklb d3_l vdd 0 sumac_latch
Xlatch_d4 0 clkl clklb d4_l vdd 0 sumac_latch
Xlatch_d5 0 clkl clklb d5_l vdd 0 sumac_latch
Xlatch_d6 0 clkl clklb d6_l vdd 0 sumac_latch
Xlatch_d7 0 clkl clklb d7_l vdd 0 sumac_latch
Xlatch_d8 0 clkl clklb d8_l vdd 0 sumac_latch
Xlatch_d9 0 clkl clklb d9_l vdd 0 sumac_latch
Xlatch_d10 0 clkl clklb d10_l vdd 0 sumac_latch
Xlatch_d11 0 clkl clklb d11_l vdd 0 sumac_latch
Xlatch_d12 0 clkl clklb d12_l vdd 0 sumac_latch
Xlatch_d13 0 clkl clklb d13_l vdd 0 sumac_latch
Xlatch_d14 0 clkl clklb d14_l vdd 0 sumac_latch
Xlatch_d15 0 clkl clklb d15_l vdd 0 sumac_latch
Xlatch_d16 0 clkl clklb d16_l vdd 0 sumac_latch
Xlatch_c0 0 clkl clklb c0_l vdd 0 sumac_latch
Xlatch_c1 0 clkl clklb c1_l vdd 0 sumac_latch
Xlatch_c2 0 clkl clklb c2_l vdd 0 sumac_latch

.control
save v(vdd) v(clk) v(clkl) v(da) v(dwe) v(a0_l) v(we_l)
op
let supply = v(vdd)
let half = supply/2
set half = "$&half"
let vdd_run = supply
set vdd_run = "$&vdd_run"
let t_clock = 3.5n
set t_clock = "$&t_clock"
let t_stop = t_clock + 2n
let t_end = t_clock + 1.9n
set t_stop = "$&t_stop"
set t_end = "$&t_end"

* Data switches between 2 ns before and 1.5 ns after the source's CLK edge. A time step of at
* most 20 ps keeps each trial near 2 s, and moved the boundary by 2 ps against 5 ps steps at tt.
let early = t_clock - 2n
let late = t_clock + 1.5n
set early = "$&early"
set late = "$&late"

set good = 1
set setup = -1
set hold = -1
set setup_found = 0
set hold_found = 0
set clock_delay = 0

* One trial: Q is judged 1 ns after the CLK pin's edge, in time for the predecoders, and again at
* the end. captured is 1 when Q holds the new value both times, kept when it holds the old one.
* Q is the latch's output in the core (A0_L or WE_L), so it follows D without inversion.
foreach case 0 1 2 3
  let dut = floor($case/2)
  let rise = $case - 2*dut
  set dut = "$&dut"
  set rise = "$&rise"
  let from_a = (dut eq 0)*(1 - rise)*$vdd_run
  let to_a = (dut eq 0)*rise*$vdd_run
  let from_we = (dut eq 1)*(1 - rise)*$vdd_run
  let to_we = (dut eq 1)*rise*$vdd_run
  set from_a = "$&from_a"
  set to_a = "$&to_a"
  set from_we = "$&from_we"
  set to_we = "$&to_we"
  if $dut eq 0
    set qnode = a0_l
    set dnode = da
  else
    set qnode = we_l
    set dnode = dwe
  end
  if $rise eq 1
    set edge = rising
  else
    set edge = falling
  end

* bracket: early data is captured, and late data leaves the old value
  foreach side 0 1
    if $side eq 0
      set switch = $early
    else
      set switch = $late
    end
    let switched = $switch + 0.1n
    alter @vda[pwl] = [ 0 $from_a $switch $from_a $&switched $to_a ]
    alter @vdwe[pwl] = [ 0 $from_we $switch $from_we $&switched $to_we ]
    tran 10p $t_stop 0 20p
    let t_clk = -1
    let q_check = -1
    let q_end = -1
    meas tran t_clk when v(clk)=$half rise=1
    let t_check = t_clk + 1n
    meas tran q_check find v($qnode) at=$&t_check
    meas tran q_end find v($qnode) at=$t_end
    if (t_clk eq -1) | (q_check eq -1) | (q_end eq -1)
      set good = 0
    end
    let high = (q_check gt 0.9*$vdd_run) & (q_end gt 0.9*$vdd_run)
    let low = (q_check lt 0.1*$vdd_run) & (q_end lt 0.1*$vdd_run)
    if $rise eq 1
      let captured = high
      let kept = low
    else
      let captured = low
      let kept = high
    end
    if $side eq 0
      if captured eq 0
        set good = 0
      end
    else
      if kept eq 0
        set good = 0
      end
    end
    let t_clkl = -1
    meas tran t_clkl when v(clkl)=$half rise=1
    if t_clkl eq -1
      set good = 0
    end
    let clock_delay = t_clkl - t_clk
    set clock_delay = "$&clock_delay"
  end

* bisection of the data edge, once with capture as the pass and once with the old value kept
  foreach test 0 1
    set lo = $early
    set hi = $late
    set passed = 0
    set n = 0
    while $n lt 11
      let mid = ($lo + $hi)/2
      set mid = "$&mid"
      let switched = $mid + 0.1n
      alter @vda[pwl] = [ 0 $from_a $mid $from_a $&switched $to_a ]
      alter @vdwe[pwl] = [ 0 $from_we $mid $from_we $&switched $to_we ]
      tran 10p $t_stop 0 20p
      let t_clk = -1
      let t_d = -1
      let q_check = -1
      let q_end = -1
      meas tran t_clk when v(clk)=$half rise=1
      meas tran t_d when v($dnode)=$half cross=1
      let t_check = t_clk + 1n
      meas tran q_check find v($qnode) at=$&t_check
      meas tran q_end find v($qnode) at=$t_end
      if (t_clk eq -1) | (t_d eq -1) | (q_check eq -1) | (q_end eq -1)
        set good = 0
      end
      let high = (q_check gt 0.9*$vdd_run) & (q_end gt 0.9*$vdd_run)
      let low = (q_check lt 0.1*$vdd_run) & (q_end lt 0.1*$vdd_run)
      if $rise eq 1
        let captured = high
        let kept = low
      else
        let captured = low
        let kept = high
      end
      let offset = t_clk - t_d

*     Setup passes on the early side and hold on the late side. Each figure comes from the
*     last passing trial, so it is the conservative end of the final interval.
      if $test eq 0
        if captured eq 1
          set lo = $mid
          set passed = 1
          set t_data = "$&offset"
        else
          set hi = $mid
        end
      else
        if kept eq 1
          set hi = $mid
          set passed = 1
          let offset = -offset
          set t_data = "$&offset"
        else
          set lo = $mid
        end
      end
      let n = $n + 1
      set n = "$&n"
    end

*   A bisection that never passed leaves no figure.
    if $passed eq 0
      set good = 0
    else
      let shown = $t_data*1e9
      if $test eq 0
        echo "latch $qnode, D $edge: setup $&shown ns"
        if ($setup_found eq 0) | ($t_data gt $setup)
          set setup = $t_data
          set setup_found = 1
        end
      else
        echo "latch $qnode, D $edge: hold $&shown ns"
        if ($hold_found eq 0) | ($t_data gt $hold)
          set hold = $t_data
          set hold_found = 1
        end
      end
    end
  end
end

* Print nothing unless every bracket held and every measure succeeded.
if $good eq 1
  let setup_ns = $setup*1e9
  let hold_ns = $hold*1e9
  let clock_delay_ns = $clock_delay*1e9
  echo "setup_ns = $&setup_ns"
  echo "hold_ns = $&hold_ns"
  echo "clock_delay_ns = $&clock_delay_ns"
else
  echo "error: a bracket or a measure of the latch testbench failed"
end
.endc
.end
