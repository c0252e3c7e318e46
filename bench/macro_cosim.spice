* Calibration controller in d_cosim, for the macro testbench at ss, sf and fs

* pins of the controller; DIN goes straight to the core's input latches
Cpin_clk clk 0 2f
Cpin_rst_n rst_n 0 2f
Cpin_addr0 addr0 0 2f
Cpin_addr1 addr1 0 2f
Cpin_addr2 addr2 0 2f
Cpin_addr3 addr3 0 2f
Cpin_we we 0 2f
Cpin_ce ce 0 2f

* calibration controller in d_cosim
* Each d_cosim node list runs from the vector's top bit down to bit 0. Its own delay defaults to 1 ns.
* ngspice lowers the case of a path in sim_args, so sumac.macro_bench links the compiled logic into
* the run folder.
.model calibration d_cosim simulation="ivlng" sim_args=["./sumac_cal_cosim.vvp"] delay=0.1n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
Ain [clk rst_n addr0 addr1 addr2 addr3 we ce q16] [clk_d rst_n_d addr0_d addr1_d addr2_d addr3_d we_d ce_d q16_d] to_logic
Acal [q16_d ce_d we_d addr3_d addr2_d addr1_d addr0_d rst_n_d clk_d]
+ [cal_fail_d ready_d code2_d code1_d code0_d crd_d cce_d cwe_d ca3_d ca2_d ca1_d ca0_d]
+ calibration
Aout [ca0_d ca1_d ca2_d ca3_d cwe_d cce_d crd_d code0_d code1_d code2_d ready_d cal_fail_d]
+ [ca0_v ca1_v ca2_v ca3_v cwe_v cce_v crd_v code0_v code1_v code2_v ready_v cal_fail_v] to_volts

* stand-in output stage, on the controller's supply
Xdrive_crd crd_v crd vdd_ctrl 0 bench_buffer
Xdrive_ca0 ca0_v ca0 vdd_ctrl 0 bench_buffer
Xdrive_ca1 ca1_v ca1 vdd_ctrl 0 bench_buffer
Xdrive_ca2 ca2_v ca2 vdd_ctrl 0 bench_buffer
Xdrive_ca3 ca3_v ca3 vdd_ctrl 0 bench_buffer
Xdrive_cwe cwe_v cwe vdd_ctrl 0 bench_buffer
Xdrive_cce cce_v cce vdd_ctrl 0 bench_buffer
Xdrive_code0 code0_v code0 vdd_ctrl 0 bench_buffer
Xdrive_code1 code1_v code1 vdd_ctrl 0 bench_buffer
Xdrive_code2 code2_v code2 vdd_ctrl 0 bench_buffer
Xdrive_ready ready_v ready vdd_ctrl 0 bench_buffer
Xdrive_cal_fail cal_fail_v cal_fail vdd_ctrl 0 bench_buffer

.subckt bench_buffer in out vdd vss
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bench_buffer
