SUMAC read access: clock edge to data out, farthest row and columns

* Word 15 is written with 1 in column 15 and 0 in the replica column 16, then read.
* The two far SR latches start from the opposite data, so both outputs change.
.param vdd=1.8
.param rsource=200
.options klu
.include ../spice/sumac_core.spice

* supply
Vdd vdd 0 {vdd}

* clock, 50 MHz, rising edges at 2 and 22 ns
Vclk clk_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
Rclk clk_src clk {rsource}

* write word 15, then read it; inputs change while the clock is low
Vwe we_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
Vce ce_src 0 {vdd}
Vaddr addr_src 0 {vdd}
Vdata data_src 0 {vdd}
Vdatab datab_src 0 0
Vcode code_src 0 {vdd}
Rwe we_src we {rsource}
Rce ce_src ce {rsource}
Ra0 addr_src a0 {rsource}
Ra1 addr_src a1 {rsource}
Ra2 addr_src a2 {rsource}
Ra3 addr_src a3 {rsource}
Rc0 code_src c0 {rsource}
Rc1 code_src c1 {rsource}
Rc2 code_src c2 {rsource}

* data: odd columns take the data, even columns its inverse
Rd0 datab_src d0 {rsource}
Rd1 data_src d1 {rsource}
Rd2 datab_src d2 {rsource}
Rd3 data_src d3 {rsource}
Rd4 datab_src d4 {rsource}
Rd5 data_src d5 {rsource}
Rd6 datab_src d6 {rsource}
Rd7 data_src d7 {rsource}
Rd8 datab_src d8 {rsource}
Rd9 data_src d9 {rsource}
Rd10 datab_src d10 {rsource}
Rd11 data_src d11 {rsource}
Rd12 datab_src d12 {rsource}
Rd13 data_src d13 {rsource}
Rd14 datab_src d14 {rsource}
Rd15 data_src d15 {rsource}
Rd16 datab_src d16 {rsource}

* macro core
Xcore clk a0 a1 a2 a3 we ce d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 c0 c1 c2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vdd 0 sumac_core

* read data into the pad-side buffers and wire
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f
Cq4 q4 0 20f
Cq5 q5 0 20f
Cq6 q6 0 20f
Cq7 q7 0 20f
Cq8 q8 0 20f
Cq9 q9 0 20f
Cq10 q10 0 20f
Cq11 q11 0 20f
Cq12 q12 0 20f
Cq13 q13 0 20f
Cq14 q14 0 20f
Cq15 q15 0 20f
Cq16 q16 0 20f

* previous read data in the two far columns
.ic v(xcore.xsense15.q)=0 v(xcore.xsense15.qb)={vdd} v(xcore.xsense16.q)={vdd} v(xcore.xsense16.qb)=0

.control
save v(vdd) v(clk) v(q15) v(q16) v(xcore.sae) v(xcore.drwl) v(xcore.rbl15) v(xcore.drbl15) v(xcore.rbl16) v(xcore.drbl16)
tran 0.1n 28n

* read edge and sense enable
meas tran t_read when v(clk)={vdd/2} rise=2
meas tran t_sae when v(xcore.sae)={vdd/2} rise=1 from=t_read
meas tran t_sae_low when v(xcore.sae)={0.1*vdd} rise=1 from=t_read
meas tran t_sae_high when v(xcore.sae)={0.9*vdd} rise=1 from=t_read
let sae_edge_ps = (t_sae_high - t_sae_low)*1e12
echo "sae_edge_ps = $&sae_edge_ps"
meas tran supply find v(vdd) at=t_read

* data out: column 15 rises to 1, column 16 falls to 0
meas tran t_q15 when v(q15)={vdd/2} rise=1 from=t_read
meas tran t_q16 when v(q16)={vdd/2} fall=1 from=t_read
meas tran q15_before find v(q15) at=t_read
meas tran q16_before find v(q16) at=t_read
meas tran q15_after find v(q15) at=28n
meas tran q16_after find v(q16) at=28n

* bitlines at sense enable, stored 1 in column 15 and stored 0 in column 16
meas tran rbl_one find v(xcore.rbl15) at=t_sae
meas tran drbl_one find v(xcore.drbl15) at=t_sae
meas tran rbl_zero find v(xcore.rbl16) at=t_sae
meas tran drbl_zero find v(xcore.drbl16) at=t_sae

* a far column is wrong unless its output moved to the stored data
let high = 0.8*supply
let low = 0.2*supply
let read_errors = 0
if q15_before gt low
  let read_errors = read_errors + 1
else
  if q15_after lt high
    let read_errors = read_errors + 1
  end
end
if q16_before lt high
  let read_errors = read_errors + 1
else
  if q16_after gt low
    let read_errors = read_errors + 1
  end
end
echo "read_errors = $&read_errors"

* Margins are signed: positive when RBL is on the side of DRBL that reads correctly.
let diff_one_mv = (drbl_one - rbl_one)*1000
let diff_zero_mv = (rbl_zero - drbl_zero)*1000
echo "diff_one_mv = $&diff_one_mv"
echo "diff_zero_mv = $&diff_zero_mv"

* Dummy bitline slope against a stored 1's RBL, as the ratio of their falls while RBL goes
* from 100 to 300 mV below the precharge. A DRBL frozen inside the window lowers the ratio.
meas tran rbl_start find v(xcore.rbl15) at=t_read
let level_a = rbl_start - 0.1
let level_b = rbl_start - 0.3
meas tran t_a when v(xcore.rbl15)=$&level_a fall=1 from=t_read
meas tran t_b when v(xcore.rbl15)=$&level_b fall=1 from=t_read
meas tran drbl_a find v(xcore.drbl15) at=t_a
meas tran drbl_b find v(xcore.drbl15) at=t_b
let drbl_slope_ratio = (drbl_a - drbl_b)/0.2
echo "drbl_slope_ratio = $&drbl_slope_ratio"

* Access time only when both outputs changed to the stored data.
if read_errors eq 0
  let t_out = t_q15
  if t_q16 gt t_q15
    let t_out = t_q16
  end
  let read_access_ns = (t_out - t_read)*1e9
  echo "read_access_ns = $&read_access_ns"
end
.endc
.end
