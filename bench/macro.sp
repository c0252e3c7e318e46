SUMAC macro: calibration, checkerboard, alternating reads and writes, standby

* The supply comes from the corner's own vdd.
.param rsource=200
.options klu method=trap
.include ../spice/sumac_core.spice
.include macro_stimulus.spice

* supplies: core and controller
Vdd vdd 0 {vdd}
Vdd_ctrl vdd_ctrl 0 {vdd}

* The controller on vdd_ctrl is added by python3 -m sumac.macro_bench for the corner: the routed
* controller (macro_routed.spice) at tt and ff, d_cosim (macro_cosim.spice) at the others.

* macro core
Xcore clk ca0 ca1 ca2 ca3 cwe cce din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 crd code0 code1 code2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vdd 0 sumac_core

* read data into the next stage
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
Cready ready 0 5f
Ccal_fail cal_fail 0 5f

.csparam vdd={vdd}
.csparam t_release={t_release}
.csparam t_period={t_period}
.csparam t_alternate={t_alternate}
.csparam t_alternate_end={t_alternate_end}
.csparam t_standby={t_standby}
.csparam t_end={t_end}
.csparam program_start={program_start}

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(ce) i(vdd) i(vdd_ctrl)

* ngspice caps its time step at the print step. 0.5 ns keeps the idle phases cheap, and the
* edges are still resolved by breakpoints and the truncation-error control.
* XSPICE would cut trtol to 1 for the whole circuit, which triples the run time.
set xtrtol=7
let half = vdd/2
let alternate_from = t_alternate
let alternate_to = t_alternate_end
let standby_from = t_standby
let run_end = t_end

* The stimulus waits for the latest end of calibration. Once READY rises, the program is moved up
* to the first access after it, which saves up to 70 idle cycles.
stop when v(ready) > $&half
tran 0.5n $&t_end
let stopped_at = time[length(time)-1]
if stopped_at < t_end - 1n
  meas tran ready_time when v(ready)=$&half rise=1
  let ready_cycles = ceil((ready_time - t_release)/t_period)
* EARLY STARTS
  delete all
  stop when time > $&run_end
  resume
end

* calibration
let t_last = run_end - 1n
meas tran t_ready when v(ready)=$&half rise=1
let calibration_cycles = ceil((t_ready - t_release)/t_period)
meas tran fail_level find v(cal_fail) at=$&t_last
let calibration_fail = fail_level gt half
meas tran code0_level find v(code0) at=$&t_last
meas tran code1_level find v(code1) at=$&t_last
meas tran code2_level find v(code2) at=$&t_last
let code = (code0_level gt half) + 2*(code1_level gt half) + 4*(code2_level gt half)

* first edge of the access program, to check the move
meas tran program_edge when v(ce)=$&half rise=1

* supply current, alternating reads and writes, then the clock stopped
meas tran core_average avg i(vdd) from=$&alternate_from to=$&alternate_to
meas tran controller_average avg i(vdd_ctrl) from=$&alternate_from to=$&alternate_to
let core_idd_ua = -core_average*1e6
let controller_idd_ua = -controller_average*1e6
let idd_ua = core_idd_ua + controller_idd_ua
meas tran core_standby avg i(vdd) from=$&standby_from to=$&run_end
meas tran controller_standby avg i(vdd_ctrl) from=$&standby_from to=$&run_end
let standby_ua = -(core_standby + controller_standby)*1e6

echo "calibration_cycles = $&calibration_cycles"
echo "calibration_fail = $&calibration_fail"
echo "code = $&code"
echo "program_start = $&program_start"
echo "core_idd_ua = $&core_idd_ua"
echo "controller_idd_ua = $&controller_idd_ua"
echo "idd_ua = $&idd_ua"
echo "standby_ua = $&standby_ua"

* read data for the bit-error count
set wr_singlescale
set wr_vecnames
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata macro_dout.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.end
