SUMAC datasheet
===============

SUMAC is a 256-bit SRAM macro in SKY130 for the line buffers of image sensors. It holds 16 words of
16 bits, two 8-bit pixels a word, in single-ended 7T cells, and runs at 50 MHz from one supply of
1.4 to 1.8 V over 0 to 85 C. The cells are significance graded: the write gate widens with the bit's
position in its pixel, so any write that fails under mismatch falls on a low bit. The write pulse is
trimmed at start-up on a replica column of minimum-width cells, so the macro needs no trim at test.

Unless a figure says otherwise, it comes from the CI run named in `Electrical
characteristics`_, in which the array, the replica column and the 17 sense tiles are simulated from
Magic's capacitance extraction of their layout and every other block from its schematic with
estimated wire loads. Curves from the Python model say so.

Block diagram
-------------

::

          ADDR[3:0] WE CE                    CLK  RST_N
                 |                             |    |
        +--------v-----------------------------v----v---------+
        | sumac_cal: input multiplexer, reset synchroniser,   |
        | calibration state machine, code register, clock gate|
        +--------+-----------------------------+--------------+
                 | A[3:0] WE CE D[16] CODE[2:0]     ^ Q[16]
                 |        DIN[15:0] ----+           |
        +--------v----------------------v-----------|---------+
        | sumac_core                                          |
        |  input latches, transparent while CLK is low        |
        |  predecoders, row drivers (WWL, WWLB, RWL)          |
        |  16 x 16 graded cells     | replica column 16 x 1   |
        |  17 write drivers, 17 sense tiles (precharge,       |
        |  dummy read bitline, StrongARM, SR latch)           |
        |  write-pulse delay line (CODE), read timing         |
        +--------+--------------------------------------------+
                 | DOUT[15:0]

The controller sumac_cal is synthesised logic on sky130_fd_sc_hd cells. The core is full-custom.

Ports
-----

==========  =========  ==========================================================================
Port        Direction  Function
==========  =========  ==========================================================================
CLK         input      clock, 50 MHz; the rising edge starts an access; high phase at least 9 ns
RST_N       input      low resets the controller asynchronously; its release starts calibration.
                       Release it once VDD has settled within its range, and pulse it again after
                       any change of supply
CE          input      access enable; no access while low
WE          input      1 writes DIN, 0 reads
ADDR[3:0]   input      word address
DIN[15:0]   input      write data; pixel 0 in bits 7:0, pixel 1 in bits 15:8
DOUT[15:0]  output     read data, held until the next read
READY       output     calibration has finished; accesses are accepted from the next cycle
CAL_FAIL    output     no code passed calibration; CODE is then 7
CODE[2:0]   output     the write-pulse code kept by calibration
VDD, VSS    supply     1.4 to 1.8 V
==========  =========  ==========================================================================

Operation
---------

*Start-up and calibration.* Release RST_N once VDD has settled within 1.4 to 1.8 V. After RST_N is
released the controller writes 0, 1 and 0 into the replica cell of row 15, at the far end of the
wordlines, at each code from 0 upward, and reads each value back one idle cycle after its write. It
keeps the first code whose three reads are right plus one step. At tt and ff, and at sf in the
sign-off run, that is the pulse testbench's kept code, whose pulse is at least 1.3 times b0's minimum
passing pulse (1.43 at ff). At ss and fs it is not. There the test write of 0 at code 1 leaves the
replica cell between its rails at its read-back, and the read path reads it as 0. So code 1 counts
as passing, and the kept code 2 is the first code that completes a write, with no step of margin. At
sf the replica is also between its rails at code 1's read-back (design notes, Write path), and the
sign-off run read it as failing and kept code 3; sf sits on the same edge and can keep code 2 as ss
and fs do. On the pulse testbench code 2's pulse is 1.29 (ss), 1.39 (fs) and 1.23 (sf) times b0's
minimum. Calibration takes at most 82 cycles, and 22 to 32 cycles in the sign-off run. READY then
rises and the controller's clock stops. Accesses before READY are ignored, and the contents of the
array are undefined until the first write after READY.

*Supply at calibration.* The kept code holds as the die warms or cools (Crossings, drift and read
yield, Write pulse drift), but not across a change of supply. From 1.4 V to 1.8 V the delay line's
pulse shortens more than the cell's minimum passing pulse does, so a code trimmed at 1.4 V can be too
short at 1.8 V (same section). Pulse RST_N again after any change of supply, so that calibration runs
at the operating supply.

*Read.* ADDR, WE and CE are sampled at the rising edge of CLK. The selected row discharges each
read bitline that holds a 1, a dummy bitline in each column falls at half that rate, and the
StrongARM of each column compares the two once the replica timing path fires sense enable. DOUT
changes within the access time below and holds until the next read.

*Write.* DIN is sampled at the rising edge with ADDR, WE and CE. The write bitlines settle first,
then the selected row's write wordlines open for the calibrated pulse width. A write changes no
DOUT.

Access timing
-------------

Setup and hold are for the external inputs against the rising edge of CLK at the controller's ports.
They are the input delays that the controller's timing closure holds at ss_n40C_1v40 and
ff_n40C_1v95 with a 5% derate. The access time is from CLK crossing VDD/2 to the last DOUT bit
crossing VDD/2 on the farthest row and column, from the access testbench on the extraction. That
testbench reads after a single write, so the maximum is for a read that follows a read or a single
write. The first read after a run of writes, such as the first read after the array is filled
following READY, is slower and is not characterised.

===============================  =====  =====  ====  ===================================
Parameter                        Min    Max    Unit  Condition
===============================  =====  =====  ====  ===================================
CLK period                       20            ns    50 MHz
CLK high phase                   9             ns
ADDR, WE, CE, DIN setup          3             ns
ADDR, WE, CE, DIN hold           0.5           ns
CLK to DOUT                             3.52   ns    ss, 1.4 V, 0 C (1.59 ns at tt)
===============================  =====  =====  ====  ===================================

Electrical characteristics
--------------------------

The table gives each figure at the five sign-off corners: tt (1.8 V, 27 C), ss (1.4 V, 0 C, high
wire RC), ff (1.8 V, 85 C, low wire RC), sf and fs (1.4 V, 0 C). It is written by
``scripts/datasheet.py`` from doc/results.csv, the figures of the CI run of commit 2b8d416 on a
clean clone. The macro testbench carries the routed controller as standard-cell transistors at tt
and ff and keeps it in d_cosim at ss, sf and fs, where the controller's current is that of the
inverters that stand for its outputs. Supply current is averaged over alternating checkerboard
reads and writes at 50 MHz, and standby is taken with the clock stopped. The specification holds the
supply current at tt, where it is 161.6 uA (core 157.9 uA, controller 3.65 uA) against 150 uA and
not met.

.. include:: datasheet_corners.rst

The last two rows take the pulse and b0's minimum from the pulse testbench: the first at that
testbench's own kept code (3 at every corner), the second at the code that the macro kept in the same
run. The macro's kept code and calibration cycles at sf are those of this run; sf can keep code 2,
as ss and fs do (Operation).

The sense offset comes from 200 mismatch samples of the extracted sense tile at 1.4 V at each corner.
Both bitlines start at a common mode of VDD - 0.3 V and float on their loads, and sense enable comes
from the core's timing block. The spread is larger with both inputs nearer VDD, where a stored 0 is
decided. In a scratch run of the same testbench at ff, 1.4 V, 85 C with both bitlines starting at
VDD - 0.1 V, the 200 samples gave a sigma of 8.9 mV and a mean of -23.7 mV (commit 38f25c7). The
offset is not characterised there at the other corners.

The minimum passing pulses and the pulse per code come from the pulse testbench (schematic cells
with the extracted wordline and bitline loads) at the far-end replica cell and the far-end WWL's 50%
points.

Curves
------

.. figure:: datasheet_pulse.png

   Write pulse at the far end against CODE at the five corners, from the pulse testbench of the
   sign-off run (schematic write path and cells, extracted wordline and bitline loads).

.. figure:: datasheet_min_pulse.png

   Minimum passing pulse at the far end by bit position, from the model: each bit position's cell
   fitted alone under mismatch and composed with the row driver's far-end edge, at each corner's own
   supply and temperature.

.. figure:: datasheet_ber_psnr.png

   Bit error rate by bit position at the kept code, and PSNR of generated 8-bit images against
   CODE, from the model. Rates below 1e-30 are drawn at 1e-30, and PSNR above 200 dB at 200 dB.

The curves from the model come from ``make model-sweep`` (doc/model_sweep.csv, whose first line
names the run), one run of the model testbench at each corner. The model puts the replica's first
passing code at 2 and keeps code 3 at ss, sf and fs, and at 3 and 4 at tt and ff, where code 2's
far-end pulse falls 2 to 3% short of the model's b0 minimum while the pulse testbench's replica
still passes at code 2. Its minimum passing pulse of the far-end b0 replica is within 11.7% (ss) of
the transistor write chain's. The grading shows in the BER: at the kept
code a failed write is most likely on b0, and b4 to b7 lie below 1e-24 at every corner. PSNR figures
of hundreds of dB only say that no bit is expected to fail over the images written; the model's
mismatch spreads come from a few samples a bit position, so its tails are rough (Python model
section of the documentation).

Layout
------

The array, the replica column and the sense tile are drawn and pass DRC in Magic and KLayout and
LVS. The other blocks are not drawn yet, so the macro has no full layout or area.

=============  =========================  =========
Block          Contents                   Area
=============  =========================  =========
sumac_array    16 x 16 graded cells       5952 um2
sumac_replica  16 b0 cells                399 um2
sumac_sense    one column's sense tile    214 um2
=============  =========================  =========

.. figure:: layout_sumac_array.png

   sumac_array.

.. figure:: layout_sumac_sense.png

   sumac_sense.

Against the flip-flop array
---------------------------

SUMAC replaces a 16 x 16 register file of sky130_fd_sc_hd cells (272 edfxtp_1 and 64 mux4_2), which
has 10,052 um2 of cells, about 14,400 um2 placed at 70%, draws about 445 uA on the alternating
workload at tt and leaks about 5 uA at the kit's ff corner. The macro stands against it as follows.

=====================================  ==================  ===================================
Figure                                 Flip-flop array     SUMAC
=====================================  ==================  ===================================
Supply current, alternating, tt        about 445 uA        161.6 uA (CI run of commit 2b8d416)
Standby at ff                          about 5 uA          15.2 uA at 1.8 V, 85 C (same run)
Area                                   14,400 um2 placed   about 17,400 um2, partly estimated
=====================================  ==================  ===================================

The macro's area is the drawn outlines of the array (5,952 um2), the replica column (399 um2) and
17 sense tiles (3,638 um2), the controller's 70 x 70 um die (4,900 um2 for about 956 um2 of cells),
and an estimate of about 2,500 um2 for the blocks that are still schematic, at the density of the
kit's flip-flops. So the macro draws about a third of the array's supply current, but it leaks about
three times as much at ff and is not yet smaller than what it replaces.

Limitations
-----------

The supply current misses the specification's 150 uA at tt, and the standby current at ff, 1.8 V and
85 C misses the stretch goal of 5 uA. The dummy bitline's slope ratio misses its 0.45 to 0.55
window at ss and fs while the read margins hold. At ss and fs, and at sf when it keeps code 2, the
kept write-pulse code has no step of margin over the first code that completes a write (Operation).
The open items are listed in signoff/pending.
