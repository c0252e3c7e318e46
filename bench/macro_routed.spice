* Routed calibration controller for the macro testbench at tt and ff

* Typed out from the flow's final netlist and SPEF by scripts/controller_spice.py (make controller),
* with the ports in the RTL's order and each bus from its top bit down to bit 0.
.include $ROOT/build/controller/sumac_cal.spice

Xcontroller clk rst_n addr3 addr2 addr1 addr0 we ce q16
+ ca3 ca2 ca1 ca0 cwe cce crd code2 code1 code0 ready cal_fail
+ vdd_ctrl 0 sumac_cal
