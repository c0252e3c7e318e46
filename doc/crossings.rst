Crossings, drift and read yield
===============================

The corner table of the specification pairs each process corner with one supply and one
temperature: ss, sf and fs run at 1.4 V and 0 C, ff at 1.8 V and 85 C, and tt at 1.8 V and 27 C.
A die can meet any process at any supply from 1.4 to 1.8 V and any temperature from 0 to 85 C, so
the paired corners leave some combinations out. The crossing runs below take a process corner to
the other extremes of supply and temperature: slow process at 1.4 V and 85 C, fast process at 1.4 V
and 85 C, and fast process at 1.8 V and 0 C. The write pulse needs a crossing in time as well,
because it is trimmed once at start-up and the die may warm up afterwards. Last, the read path is
run under mismatch. Of these, only the drift testbench is in CI (rows drift_margin and drift_write at
ss and sf), and none of the runs changed a circuit.

Every figure on this page was simulated on the design at commit 81bd22b (the later commits of that
branch add only testbenches and this page), except the macro table and the figures that name
another commit. Where a bench includes sumac_array, sumac_replica or
sumac_sense, it simulates Magic's capacitance extraction of the drawn block, and every other block is
simulated from its schematic with the wire loads that the bench carries. Each table says which
blocks were extracted.

Crossing runs
-------------

Each bench ran once at each crossing, without mismatch, for example::

   signoff sim signoff/sumac.toml access --corner ss --samples 0 --at vdd=1.4 --at temp=85 --out build/cross/access_ss_1.4_85

Each figure is judged against the limit of the row that uses it. Where a row holds only at some
corners or over mismatch samples, the text under its table says so. The macro testbench ran at the
crossings later, on another commit, and has its own table at the end of this section. CPU times
include signoff's own work and extraction.

Read access, from the access bench of ``signoff/sumac.toml`` with the extracted array, replica
column and sense tiles:

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss, 1.4 V, 85 C
     - ff, 1.4 V, 85 C
     - ff, 1.8 V, 0 C
     - Result
   * - read_access_ns (read_access, at most 8)
     - 3.66
     - 2.39
     - 1.41
     - met
   * - read_errors (access_read, at most 0)
     - 0
     - 0
     - 0
     - met
   * - diff_one_mv (sense_margin_one, at least 150)
     - 726
     - 750
     - 965
     - met
   * - diff_zero_mv (sense_margin_zero, at least 150)
     - 198
     - 213
     - 323
     - met
   * - drbl_slope_ratio (dummy_slope, 0.45 to 0.55)
     - 0.388
     - 0.437
     - 0.588
     - missed at all three
   * - sae_edge_ps (no row)
     - 427
     - 332
     - 239
     - 
   * - CPU time
     - 80 s
     - 94 s
     - 157 s
     - 

The dummy bitline's slope misses its window at all three crossings, low when hot at 1.4 V and high
at ff, 1.8 V and 0 C. The row is already open at the locked corners (0.39 at fs to 0.56 at tt),
where its window also sees the skew between DRWL and the far-end RWL. The read margins that the
dummy bitline sets hold with 48 mV or more to spare.

Bit cell, from the cell bench with schematic b0 and b7 cells and extracted sense tiles:

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss, 1.4 V, 85 C
     - ff, 1.4 V, 85 C
     - ff, 1.8 V, 0 C
     - Result
   * - read_bump_mv (cell_read_bump, at most 150)
     - 78.8
     - 87.5
     - 121.9
     - met
   * - hold_errors (cell_hold, at most 0)
     - 0
     - 0
     - 0
     - met
   * - hold_q_mv (no row)
     - 1400
     - 1393
     - 1800
     - 
   * - read_current_ua (no row for one sample)
     - 38.6
     - 56.4
     - 119.8
     - 
   * - CPU time
     - 7 s
     - 8 s
     - 7 s
     - 

The row cell_read_current holds the mean less 3 sigma over 200 samples at ss, 1.4 V and 0 C, so one
nominal read current has no limit. Note that the nominal 38.6 uA at ss and 85 C is lower than the
44.4 uA that the cell testbench gave at ss and 0 C (Design notes, Bit cell), so the slow process reads weakest when hot.

Sense amplifier offset, from the saoffset bench without mismatch, with the extracted sense tile and
the schematic timing block:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.4 V, 85 C
     - ff, 1.4 V, 85 C
     - ff, 1.8 V, 0 C
     - Result
   * - offset_mv
     - 13.5
     - 14.6
     - not printed
     - not measured at ff, 1.8 V, 0 C
   * - sae_edge_ps
     - 356
     - 274
     - not printed
     - 
   * - CPU time
     - 12 s
     - 11 s
     - 12 s
     - 

Without mismatch the offset is the drawn tile's systematic offset. The row sense_offset holds the
sigma over 200 samples at 1.4 V (8 mV at most), so these figures are not judged by it. The systematic
offset of the drawn tile is already listed as open.

At ff, 1.8 V and 0 C the bench printed no offset, because SAE never rose. The bench holds CLK high
from the start, so the timing block's state comes from the operating point. There the operating
point needed gmin stepping and settled with SAE, DRWL and PREB already high and REN at 0.94 V, so
the StrongARM was enabled before the bench set its inputs and the decision did not change within
100 mV. A scratch copy of that run with CLK rising from 0 V at 0.1 ns and TRBL falling 0.2 ns later
gave 21.3 mV with a 200 ps SAE edge. The row is held at 1.4 V only, where the bench started
correctly at both crossings, so CI is not affected. The bench now starts its timing block from a CLK
edge (CLK rising at 0.1 ns, TRBL falling from 0.4 ns), and a nominal run of it at ff, 1.8 V and 0 C
(``signoff sim signoff/sumac.toml saoffset --corner ff --samples 0 --at vdd=1.8 --at temp=0``) gave
21.3 mV with a 199 ps SAE edge.

MSB write, from the msbwrite bench without mismatch, with the schematic write path and the extracted
wire loads:

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss, 1.4 V, 85 C
     - ff, 1.4 V, 85 C
     - ff, 1.8 V, 0 C
     - Result
   * - failures (msb_write, at most 0)
     - 0
     - 0
     - 0
     - met on the nominal sample
   * - first_pass_code (no row)
     - 1
     - 2
     - 3
     - 
   * - kept_code (no row)
     - 2
     - 3
     - 4
     - 
   * - kept_pulse_ns (no row)
     - 1.00
     - 0.92
     - 0.66
     - 
   * - CPU time
     - 12 s
     - 15 s
     - 24 s
     - 

The row msb_write is held over 200 mismatch samples at ss, sf and fs, and only its nominal sample
ran here. At ss and 85 C the bench's replica first passed at code 1, one code below the pulse
testbench at the same crossing, so the MSB was written with a shorter pulse than the pulse
testbench would keep. The MSB write testbench of commit 38f25c7, run again at the same crossing on
its nominal sample with the replica's nodes printed (scratch run), found Q at 0.79 V and QB at
0.45 V at code 1's first read-back: the test write of 0 at code 1 leaves the replica between its
rails, as in the macro (signoff/pending, macro_first_pass), so the verdict at code 1 turns on small
differences between benches and commits. That run read code 1 as failing and first passed at code
2, as the pulse testbench does.

Write pulse, from the pulse bench with the schematic write path and the extracted wire loads of the
drawn array and replica column:

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss, 1.4 V, 85 C
     - ff, 1.4 V, 85 C
     - ff, 1.8 V, 0 C
     - Result
   * - first_pass_code (replica_first_pass, at most 6)
     - 2
     - 2
     - 3
     - met
   * - min_step (code_step, at least 1.3)
     - 1.378
     - 1.389
     - 1.402
     - met
   * - edge_ratio (write_edge_ratio, at least 3)
     - 4.81
     - 5.31
     - 5.00
     - met
   * - kept_margin (kept_margin, at least 1.3)
     - 1.917
     - 1.913
     - 1.824
     - met
   * - b7_ratio (msb_pulse_ratio, at most 0.6)
     - 0.369
     - 0.403
     - 0.508
     - met
   * - skew_ps (wordline_skew, at most 100)
     - 60.2
     - 19.2
     - 29.4
     - met
   * - wl_edge_ps
     - 151.0
     - 93.0
     - 74.8
     - 
   * - b0_write0_ns
     - 0.727
     - 0.494
     - 0.374
     - 
   * - b0_write1_ns
     - 0.331
     - 0.249
     - 0.168
     - 
   * - b0_pulse_ns
     - 0.727
     - 0.494
     - 0.374
     - 
   * - b7_pulse_ns
     - 0.268
     - 0.199
     - 0.190
     - 
   * - kept_code
     - 3
     - 3
     - 4
     - 
   * - kept_pulse_ns
     - 1.394
     - 0.945
     - 0.682
     - 
   * - pulse_ns_c0 to pulse_ns_c7
     - 0.499, 0.722, 1.011, 1.394, 1.964, 2.832, 4.001, 5.669
     - 0.269, 0.424, 0.635, 0.945, 1.312, 1.893, 2.817, 4.190
     - 0.153, 0.230, 0.329, 0.469, 0.682, 0.956, 1.407, 1.990
     - 
   * - wbl_ns
     - 0.634
     - 0.553
     - 0.486
     - 
   * - wbl_to_wwl_ns
     - 0.944
     - 0.685
     - 0.444
     - 
   * - c7_margin_ns
     - 2.755
     - 4.581
     - 7.083
     - 
   * - CPU time
     - 461 s
     - 410 s
     - 635 s
     - 

The row replica_first_pass_typical (code 1 to 5) holds at tt only. The crossings fall inside it too.

Block configurations, each block's own bench on its extracted netlist, from
``signoff/sumac_array.toml``, ``signoff/sumac_replica.toml`` and ``signoff/sumac_sense.toml``:

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss, 1.4 V, 85 C
     - ff, 1.4 V, 85 C
     - ff, 1.8 V, 0 C
     - Result
   * - array bit_errors (array_function, at most 0)
     - 0
     - 0
     - 0
     - met
   * - array read_margin_mv (no row)
     - 374
     - 555
     - 677
     - 
   * - array wwl_pulse_ns (no row)
     - 1.21
     - 1.21
     - 0.54
     - 
   * - replica bit_errors (replica_function, at most 0)
     - 0
     - 0
     - 0
     - met
   * - replica read_margin_mv (no row)
     - 456
     - 606
     - 756
     - 
   * - replica wwl_pulse_ns (no row)
     - 1.21
     - 1.21
     - 0.54
     - 
   * - sense read_errors (sense_function, at most 0)
     - 0
     - 0
     - 0
     - met
   * - sense margin_one_mv (no row)
     - 400
     - 352
     - 459
     - 
   * - sense margin_zero_mv (no row)
     - 183
     - 190
     - 300
     - 
   * - CPU time of array, replica and sense
     - 68, 5 and 17 s
     - 71, 5 and 22 s
     - 68, 7 and 17 s
     - 

The whole macro, from the macro testbench of ``signoff/sumac.toml`` (calibration, checkerboard and
inverse over all 256 bits, alternating reads and writes, then the clock stopped), on commit 069e878,
which has the half-size write driver (design notes, Supply current) and not yet the high-threshold
WWL pull-up. The array, replica column and sense tiles are extracted. At ff the controller is the
routed netlist as standard-cell transistors, and at ss it runs in d_cosim with a stand-in output
stage, as in CI:

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss, 1.4 V, 85 C
     - ff, 1.4 V, 85 C
     - ff, 1.8 V, 0 C
     - Result
   * - bit_errors (checkerboard, at most 0)
     - 0
     - 0
     - 0
     - met
   * - calibration_cycles (calibration_cycles, at most 128)
     - 22
     - 32
     - 32
     - met
   * - calibration_fail (calibration_fail, at most 0)
     - 0
     - 0
     - 0
     - met
   * - code (no row)
     - 2
     - 3
     - 3
     - 
   * - idd_ua (supply_current, at most 150, held at tt only)
     - 121.3
     - 133.5
     - 161.2
     - 
   * - core_idd_ua (core_supply_current, at most 115, held at tt only)
     - 120.8
     - 130.7
     - 157.5
     - 
   * - controller_idd_ua (controller_supply_current, at most 15, held at tt only)
     - 0.51 (stand-in stage)
     - 2.82
     - 3.75
     - 
   * - standby_ua (standby_current, stretch, held at ff, 1.8 V, 85 C)
     - 0.31
     - 10.0
     - 0.44
     - 
   * - CPU time
     - 17.8 min
     - 24.4 min
     - 27.8 min
     - 

The function and calibration rows hold at all three crossings. At ss, 1.4 V, 85 C the macro keeps
code 2 where the pulse testbench keeps 3. This is the case of the pending row macro_first_pass, whose
cause was traced at ss, sf and fs at 1.4 V and 0 C and not at this crossing. The supply rows are held
at tt only,
and the figures above are given for reference. At ff and 1.8 V the colder die draws about the
same as tt (161.2 against 161.8 uA on the same commit).

Write pulse drift
-----------------

The trim runs once, at start-up, so a die calibrated cold keeps its code as it warms. The drift
testbench (``bench/drift.sp``, a bench of ``signoff/sumac.toml`` and run alone by ``make drift``) has the
pulse testbench's circuit. It calibrates at the corner's own 1.4 V and 0 C in the controller's
sequence and keeps the code after the first passing one, then bisects b0's minimum passing pulse for
writing 0 and for writing 1 at the far-end replica. It then sets the temperature to 85 C inside the
same run (``option temp``), bisects both minimum passing pulses again, and writes 0, 1 and 0 with the
kept code, each read back after an idle cycle. The warm figures equal those of the pulse testbench
at 85 C to the last printed digit (b0_write0_ns of 0.727079 at ss), so the change of temperature
takes full effect. Figures from ``make drift``, with the schematic write path and extracted wire
loads:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - sf
   * - first_pass_code, at 0 C
     - 2
     - 2
   * - kept_code
     - 3
     - 3
   * - kept_pulse_ns, at 0 C
     - 1.565
     - 1.469
   * - kept_pulse_hot_ns, at 85 C
     - 1.394
     - 1.193
   * - b0_write0_ns, at 0 C
     - 0.877
     - 0.909
   * - b0_write1_ns, at 0 C
     - 0.405
     - 0.395
   * - b0_write0_hot_ns, at 85 C
     - 0.727
     - 0.672
   * - b0_write1_hot_ns, at 85 C
     - 0.331
     - 0.313
   * - kept_margin, at 0 C
     - 1.785
     - 1.617
   * - drift_margin (drift_margin, at least 1.3)
     - 1.917
     - 1.775
   * - cold_write_errors
     - 0
     - 0
   * - hot_write_errors (drift_write, at most 0)
     - 0
     - 0
   * - CPU time
     - 482 s
     - 482 s

At 1.4 V the cell writes faster warm than cold. From 0 C to 85 C b0's minimum write-0 pulse shrinks
by 17% (ss) and 26% (sf), more than the kept code's pulse (11% and 19%), so the margin grows as the
die warms. Writing 0 is the harder write at both temperatures. The pulse testbench at 85 C also
passes first at code 2 at ss and sf, so a die calibrated warm keeps the same code 3, and its margin
when it cools is the cold kept_margin of 1.785 (ss) and 1.617 (sf).

The trim is held across temperature, not across a change of supply, and the drift testbench keeps
the supply at 1.4 V. From 1.4 V to 1.8 V the delay line's pulse shortens more than the cell's
minimum passing pulse: in the pulse crossing runs above, with the ff process, code 3's pulse goes
from 0.945 ns at 1.4 V and 85 C to 0.469 ns at 1.8 V and 0 C, and b0's minimum only from 0.494 to
0.374 ns. A die trimmed at 1.4 V and 85 C keeps code 3 with 1.91 times b0's minimum, and has 1.25
times at 1.8 V and 0 C, under the 1.3 that the trim is to keep. Both supply and temperature differ
between those two runs; the drift testbench, which moves the temperature alone, moves the margin by
less than 10% (1.917 and 1.785 at ss). So RST_N is released once VDD has settled and pulsed again
after any change of supply (datasheet, Ports).

Read yield
----------

The read-yield testbench (``bench/readyield.sp``, configured in ``bench/read_yield.toml`` and run by
``make read-yield``) reads one column through the drawn sense tile under the kit's mismatch. The
column is the one of the sense tile testbench: 16 b0 cells on a read bitline with the drawn array's
largest RBL wire (9.83 fF) and the 10 um run to the tile, the core's timing block with its loads,
and row 15's driver. Every bit cell has the same read devices (the read nfet and the inverter that
holds QB), and only the write gate on Q widens with the bit position, so every bit reads alike. The
cell testbench shows the QB bumps of b0 and b7 within 1 mV of each other. The far-row b0 cell on the
heaviest read bitline therefore stands for every bit.

Each sample keeps one mismatch draw for two read cycles. The first reads a stored 1 while the other
15 cells hold 0, and the second reads a stored 0 while they hold 1, each with the SR latch starting
from the opposite value, so the StrongARM's kickback on the floating bitlines is part of every
decision. A read is an error unless DOUT moves to the stored value and RBL is on the correct side of
DRBL at sense enable, and a read whose clock edge or sense enable could not be measured counts as an
error too. The samples are judged at the corners' own 1.4 V and 0 C. Figures from
``make read-yield``:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - sf
   * - Samples
     - 200
     - 200
   * - read_errors (read_yield, at most 0)
     - 0 in every sample
     - 0 in every sample
   * - Least margin_one_mv
     - 252 mV
     - 242 mV
   * - Least margin_zero_mv
     - 188 mV
     - 224 mV
   * - Sigma of margin_one_mv
     - 52.5 mV
     - 53.7 mV
   * - Sigma of margin_zero_mv
     - 10.8 mV
     - 12.3 mV
   * - Wall time on two cores
     - 20 minutes
     - 19 minutes

The two corners together took 78 minutes of CPU (4,704 s). The least margins of both corners fall
on the same two samples (157 for a stored 1 and 106 for a stored 0), since a sample's seed gives the
same draw at each corner.

The cell reads with less current when hot at ss (38.6 uA at 85 C against 44.4 uA at 0 C), and the
off read nfets of the other 15 cells leak most at ff and 85 C, so the same 200 samples were also run
at the crossings of 1.4 V and 85 C, for example ``signoff sim bench/read_yield.toml readyield --corner
ff --samples 200 -j 3 --at vdd=1.4 --at temp=85``:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.4 V, 85 C
     - ff, 1.4 V, 85 C
     - sf, 1.4 V, 85 C
   * - Samples
     - 200
     - 200
     - 200
   * - read_errors
     - 0 in every sample
     - 0 in every sample
     - 0 in every sample
   * - Least margin_one_mv
     - 275 mV
     - 242 mV
     - 278 mV
   * - Least margin_zero_mv
     - 160 mV
     - 167 mV
     - 187 mV
   * - Sigma of margin_one_mv
     - 41.8 mV
     - 36.5 mV
     - 40.2 mV
   * - Sigma of margin_zero_mv
     - 8.3 mV
     - 8.2 mV
     - 9.0 mV
   * - CPU time
     - 2,492 s
     - 2,419 s
     - 2,136 s

The stored 0 is the weaker read at every corner and crossing, and ss at 85 C gives its least margin.
