# SUMAC

SUMAC is a 256-bit single-ended SRAM macro in SKY130 for the line buffers of image sensors. It holds
16 words of 16 bits (two 8-bit pixels a word) in 7T cells, writes and reads at 50 MHz over 1.4 to 1.8 V
and 0 to 85 C, and trims its own write pulse at start-up. It replaces flip-flop arrays of
sky130_fd_sc_hd, which cost far more area and clock power than the pixels they hold.

The cells are significance graded. The write gate of each cell widens with its bit position in the
pixel, from the minimum at the LSB (sumac_cell_b0) to the widest at the MSB (sumac_cell_b7). The write
pulse is trimmed at start-up on a replica column of minimum-width cells, so any write that fails under
mismatch falls on the low bits of a pixel, where it costs little image quality.

```
          ADDR[3:0] WE CE DIN[15:0]          CLK  RST_N
                 |                             |    |
        +--------v-----------------------------v----v---------+
        | sumac_cal (SystemVerilog): input multiplexer, reset |
        | synchroniser, calibration FSM, code, clock gate     |
        +--------+-----------------------------+--------------+
                 | A[3:0] WE CE D[16:0] CODE[2:0]   ^ Q[16]
        +--------v----------------------------------|---------+
        | sumac_core (transistors)                            |
        |  sumac_latch x 26 (transparent while CLK is low)    |
        |  sumac_predecode x 2, sumac_rowdriver x 16          |
        |  sumac_array 16 x 16 graded cells                   |
        |  sumac_replica 16 x 1 b0 cells, far end of the rows |
        |  sumac_writedriver x 17, sumac_sense x 17           |
        |  sumac_pulse (3-bit code), sumac_timing             |
        +--------+--------------------------------------------+
                 | Q[15:0] -> DOUT[15:0]
```

## Results

Every figure below comes from the schematic with estimated wire loads (no block is drawn yet), in the
CI run of `signoff run signoff/sumac.toml` on this version. The Python model is not built yet, so no
figure here comes from a model. Where a row is held at every corner, the worst corner is given.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| Checkerboard and inverse, 256 bits, bit errors | 0 | 0 | every corner | macro |
| Calibration cycles from reset | at most 128 | 16 to 23 | every corner | macro |
| Calibration fail flag | 0 | 0 | every corner | macro |
| Kept write-pulse code | | 2 (ss, fs) to 3 (tt, sf, ff) | every corner | macro |
| Supply current, alternating reads and writes | at most 150 uA | 149 uA, core only | tt | macro |
| Standby current (stretch row) | at most 5 uA | 25 uA, not met | ff, 1.8 V, 85 C | macro |
| Read access, CLK to DOUT | at most 8 ns | 2.82 ns (1.21 ns at tt) | ss | access |
| RBL and DRBL apart at sense enable, stored 1 and 0 | at least 150 mV | 830 mV and 302 mV | fs | access |
| Sense offset sigma, 200 samples | at most 8 mV | 5.1 mV | ff, 1.4 V | saoffset |
| MSB write failures at the calibrated code, 200 samples | 0 | 0 | ss, sf, fs | msbwrite |
| Replica's first passing code | at most 6 | 2 | every corner | pulse |
| Smallest code step | at least 1.3 | 1.36 | sf | pulse |
| b0's minimum pulse over the far-end wordline edge | at least 3 | 5.5 | ff | pulse |
| b7's minimum pulse over b0's | at most 0.6 | 0.68, not met | sf | pulse |
| WWL to WWLB skew | at most 100 ps | 25 ps | ss | pulse |
| Calibration logic testbench failures | 0 | 0 | | rtl |
| Reset test, unknown outputs | 0 | 0 | | rtl |
| Controller routing violations | 0 | 0 | | flow |
| Controller setup and hold slack | at least 0 | 0.40 ns and 0.18 ns | ss_n40C_1v40, ff_n40C_1v95 | flow |

The calibration controller runs in ngspice through d_cosim, which draws no supply current, so the
supply-current figure covers the core and the transistor inverters that stand for the controller's
outputs. The routed controller as standard-cell transistors is not in the macro testbench yet.
Rows that are not met, and parts that are not built, are listed in signoff/pending, which CI prints.

## Build and test

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice with d_cosim (ivlng), xschem, Icarus
Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off tool that judges
the design against its locked limits. The last line of a `signoff run` is its verdict, and only
SIGNOFF PASS is signed off.

```
make macro        # the whole macro at the typical corner, about 20 minutes
make test         # the project's own tests, then signoff run on every configuration in signoff/
```

`make` netlists the xschem leaf cells into build/xschem, checks that every typed-out file matches its
script, and compiles the calibration logic for d_cosim. `make macro CORNER=ss` runs another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | array, replica column and core above the leaves, with their wire loads |
| rtl/ | calibration controller |
| bench/ | ngspice testbenches |
| flow/ | OpenROAD flow script and constraints for the controller |
| sumac/ | Python: the macro testbench's program and figures |
| scripts/ | scripts that type out the regular netlists and schematics |
| tests/ | tests of the project's own code, and the controller's testbenches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design notes |
