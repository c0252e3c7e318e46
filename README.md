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

Every figure below comes from one CI run of `.ci/run` (`make test`) on a clean clone of commit
2b8d416 with an empty HOME, which took 33 minutes (1994 s) on 8 cores. Later commits change only
documents, the recorded results and the datasheet's generator. The CI run of commit c08bccc, on a
slower 8-core host, took 57 minutes and gave every figure within 0.01% but the testbenches' CPU
minutes (design notes, CI run time). The access and macro
testbenches simulate Magic's capacitance extraction of the drawn array, replica column and sense tiles, and the offset testbench the extracted sense tile; every
other block is simulated from its schematic, with the extracted wordline and bitline loads where the
testbench carries them. The macro testbench carries the routed controller as the kit's
standard-cell transistors at tt and ff, and keeps it in d_cosim at ss, sf and fs. Where a row is held
at several corners, the worst is given.

| Row | Limit | Figure | Where | Bench | Blocks |
|---|---|---|---|---|---|
| Checkerboard and inverse, 256 bits, bit errors | 0 | 0 | every corner | macro | extracted |
| Calibration cycles from reset | at most 128 | 22 to 32 | every corner | macro | extracted |
| Calibration fail flag | 0 | 0 | every corner | macro | extracted |
| Kept write-pulse code | | 2 (ss, fs) to 3 (tt, sf, ff); sf sits on the same edge as ss and fs and can keep 2 | every corner | macro | extracted |
| Supply current, alternating reads and writes | at most 150 uA | 161.6 uA, not met | tt | macro | extracted, routed controller |
| Core supply current (our own) | at most 115 uA | 157.9 uA, not met | tt | macro | extracted |
| Controller supply current (our own) | at most 15 uA | 3.65 uA | tt | macro | routed controller |
| Standby current (stretch row) | at most 5 uA | 15.2 uA, not met | ff, 1.8 V, 85 C | macro | extracted, routed controller |
| Read access, CLK to DOUT | at most 8 ns | 3.52 ns (1.56 ns at tt) | ss | access | extracted |
| RBL and DRBL apart at sense enable, stored 1 and 0 | at least 150 mV | 704 mV and 183 mV | fs | access | extracted |
| DRBL slope over a stored 1's RBL slope (our own) | 0.45 to 0.55 | 0.36 to 0.54, not met at fs and ss | fs | access | extracted |
| Sense offset sigma, 200 samples | at most 8 mV | 5.6 mV | ff, 1.4 V | saoffset | extracted tile |
| MSB write failures at the calibrated code, 200 samples | 0 | 0 | ss, sf, fs | msbwrite | schematic |
| Replica's first passing code | at most 6 | 2 | every corner | pulse | schematic |
| Kept code's pulse over b0's minimum pulse | at least 1.3 | 1.43, met on the pulse testbench; in the macro at ss and fs, and at sf when it keeps 2, the kept code 2 is the first code that completes a write, with no step of margin: 1.29 at ss and 1.23 at sf (under 1.3) and 1.39 at fs, by the pulse testbench's figures (signoff/pending, macro_first_pass) | ff | pulse | schematic |
| Kept margin after warming from 0 to 85 C | at least 1.3 | 1.81 | sf | drift | schematic |
| Smallest code step | at least 1.3 | 1.37 | tt | pulse | schematic |
| b0's minimum pulse over the far-end wordline edge | at least 3 | 4.20 | ff | pulse | schematic |
| b7's minimum pulse over b0's | at most 0.6 | 0.49 | ff | pulse | schematic |
| WWL to WWLB skew | at most 100 ps | 85 ps | ss | pulse | schematic |
| Cell read bump | at most 150 mV | 126 mV | ff | cell | schematic |
| Cell read current, mean less 3 sigma, 200 samples | at least 10 uA | 38.0 uA | ss | cell | schematic |
| Model's minimum passing pulse against the write chain | at most 15% | 11.7% | ss | model | model and schematic |
| The same inside the ranges (our own) | at most 15% | 4.6% | ss, 1.6 V, 42 C | model | model and schematic |
| Model PSNR at the calibrated code (stretch row) | at least 38 dB | 219 dB | ss, 1.4 V, 0 C | model | model |
| Input latch setup and hold (our own) | at most 0.5 and 0.1 ns | 0.40 ns and 0.001 ns | ss, ff | latch | schematic |
| Calibration logic testbench failures | 0 | 0 | | rtl | |
| Reset test, unknown outputs | 0 | 0 | | rtl | |
| Controller routing violations | 0 | 0 | | flow | |
| Controller setup and hold slack | at least 0 | 0.21 ns and 0.18 ns | ss_n40C_1v40 at maximum RC, ff_n40C_1v95 at minimum RC | flow | |

The model puts the replica's first passing code at 2 and keeps 3 at ss, sf and fs, as the pulse
testbench does, and one code later at tt and ff, where code 2's far-end pulse falls 2 to 3% short of
the model's b0 minimum; its figures and equations are in doc/model.rst. Each drawn block passes its own
configuration in the same run: DRC in Magic and KLayout, LVS, and its testbench on the extraction at
five corners (sumac_array 16 x 16 cells, 5952 um2; sumac_replica, 399 um2; sumac_sense, 214 um2 a
tile). The planted faults are a dummy gate tied low in the sense tile (caught by the tile's own
stored-0 margin), a missing WBL via in the cell's script (LVS of the array), a kept code without
margin in the controller (its testbench), and a WWLB pull-down left at minimum width in the row
driver, which the model does not see and the write chain does (the model's rows at the interior
points). The crossings of
process with supply and temperature, the drift of the trimmed pulse and the read yield under
mismatch are in doc/crossings.rst. The datasheet is doc/datasheet.rst.

The kit's cell netlists give no junction areas, so the controller's figure leaves out its junction
charge. Rows that are not met, and parts that are not built, are listed in signoff/pending, which CI
prints.

## Build and test

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice with d_cosim (ivlng), xschem, Magic,
netgen, KLayout, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the
sign-off tool that judges the design against its locked limits. The last line of a `signoff run` is
its verdict, and only SIGNOFF PASS is signed off.

```
make macro        # the whole macro at the typical corner with the routed controller, about 22 CPU-minutes
make test         # the project's own tests, then signoff run on every configuration in signoff/
make read-yield   # one column under mismatch at ss and sf, outside CI
make drift        # the write pulse trimmed at 0 C and used at 85 C, at ss and sf
make model        # the Python model fitted at one corner (CORNER=tt), about 5 CPU-minutes
make model-sweep  # the model at all five corners, and its curves in doc/model_sweep.csv
make results      # the last sign-off run's figures into doc/results.csv (COMMIT, CI_MINUTES)
make datasheet    # the datasheet's curves and corner table from those two files (needs matplotlib)
make layout-png   # the layout pictures in doc/
```

`make` netlists the xschem leaf cells into build/xschem, draws the array, the replica column and the
sense tile with Magic into build/layout, writes their LVS netlists into build/lvs, checks that every
typed-out file matches its script, compiles the calibration logic for d_cosim, and places and routes
it with the OpenROAD flow into build/flow (about 3 minutes, rerun only when the RTL, flow/config.mk
or the SDC change). The flow bench times that routed database and does not run the flow again.
`make controller` (part of `make`) types the routed controller out as SPICE instances of the kit's
standard cells for the macro testbench at tt and ff. `make macro CORNER=ss` runs another corner. `make test` runs the three drawn blocks' configurations
(signoff/sumac_array.toml, sumac_replica.toml, sumac_sense.toml: DRC in Magic and KLayout, LVS and
the block's own testbench on its extraction at five corners) before the macro's (signoff/sumac.toml).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | array, replica column and core above the leaves, with the core's estimated wires between blocks |
| layout/ | Magic scripts that draw the cell, the array, the replica column and the sense tile |
| rtl/ | calibration controller |
| bench/ | ngspice testbenches |
| flow/ | OpenROAD flow script and constraints for the controller |
| sumac/ | Python: the macro testbench's program, deck and figures, the model and its testbench |
| scripts/ | scripts that type out the regular netlists, the core's wires, the routed controller, the layout pictures and the datasheet's curves |
| tests/ | tests of the project's own code, planted faults, and the controller's testbenches |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design review, design notes, crossings, the model, the model's curves, layout pictures |
