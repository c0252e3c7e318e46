Design notes
============

Each failure met while designing SUMAC, with its cause and the fix. Figures name the run that made
them, and all of them come from the schematic with estimated wire loads unless a note says otherwise.

Macro simulation time
---------------------

The macro testbench simulates about 3,500 transistors for 137 cycles of 20 ns. Its time limit was set
from timing runs at tt, as follows.

*10-cycle timing run.* Ten accesses (writes and reads of words 0, 1 and 15) on the core alone, with
first-cut stand-ins for the blocks that were still being designed, first took 158 s of analysis at tt,
about 15 s a cycle. The cause was the print step of 0.05 ns, which ngspice also takes as its largest
time step, so even idle phases were resolved in 50 ps steps. With a print step of 0.5 ns and the
trapezoidal method the same run took 64 s (about 6 s a cycle), and the average supply current moved
by 0.6%. Print steps of 1 ns and 2 ns saved only another 3 to 10% and moved the current by up to 1.5%,
so 0.5 ns was kept. With the finished blocks the same 10 cycles took 83 s of analysis at tt, or
8 s a cycle, which projects 18 minutes for the 137 cycles of the macro testbench.

*Measured.* The whole macro testbench took 18 minutes at tt and 16 to 17 minutes at each of ss, sf,
fs and ff, four corners sharing the machine with other runs. Its time limit is 40 minutes, twice the
projection. No corner came near 25 minutes.

*CI wall time.* With the drawn blocks, the larger offset testbench window and the drift testbench,
the CI run on a clean clone of commit 18d78e3 took 85.5 minutes on 8 cores (607 CPU-minutes), against
the 30 minutes aimed at. The macro testbench takes about 33 minutes a corner, and the 1000 offset
runs, the 600 MSB-write samples and the 200 cell samples take most of the rest. The drift testbench
(8 minutes a corner) was scheduled last and added about 10 minutes of wall time on its own.
With the routed controller in the macro testbench at tt and ff, the latch testbench, the flow in the
build and the model testbench at nine points with its planted fault, the CI run of commit 50243da
took 100 minutes (spec 80 minutes, faults 15 minutes), with the macro testbench at tt taking
52 CPU-minutes. The landing run of commit ffd4e75, with the macro's configuration at six jobs, took
120 minutes. The CI run of commit 36749a9 on a clean clone, with six jobs and the half-size write
driver and high-threshold WWL pull-up in, took 50 minutes (3016 s; the macro's configuration 44
minutes of it, faults 4 minutes). Its macro testbench took 26.1 CPU-minutes at tt and 24.5 at ff
with the routed controller and 17 to 19 at ss, sf and fs. We have not traced why the routed corners
took twice as long in the earlier runs. Those runs shared the machine with other simulations, and
the circuit changes of this run take no devices out.

*Routed controller.* With the routed controller in place of d_cosim, the macro testbench took 48.4
CPU-minutes at tt and 44.9 at ff (ngspice on one thread, on a machine shared with other runs), against
about 33 minutes a corner with d_cosim. The bench's time limit is now 120 minutes. Only tt and ff
carry the routed controller, where the supply current and the controller-to-core timing are judged,
and ss, sf and fs keep d_cosim, as review R10 allows. Both routed corners are past the 25 minutes
after which the bench is to be reviewed again.

*Out of memory in CI.* In the CI run of commit 50243da on a clean clone, the kernel killed the macro
testbench at ff one minute into its run for lack of memory, so its rows had no figure. Each SKY130
device carries its own model card, so a deck's memory grows with its transistors: the macro
testbench takes about 3.5 GB with the routed controller, the access testbench 2.9 GB with the
extracted array and tiles, and the msbwrite and cell testbenches 0.16 and 0.1 GB. The run had
started the five macro corners and three access corners together, about 26 GB on a machine of
23 GB. The previous CI run, with the controller in d_cosim, had just fitted. Listing the access bench
last in the configuration did not help: signoff still started the access corners right after the
macro corners (in both runs the order matches that of the rows in the included limits file, where
read_access follows the macro's first rows), and a second CI run on a clean clone, started while the
first run's last fault was still simulating, lost the macro testbench at tt and ff the same way. ``make test`` now
runs the macro's configuration with six jobs, so at most the five macro corners and one access
corner (about 19 GB) run together. The landing run with this change took 120 minutes, and the
CI run of commit 36749a9 50 minutes, with no run killed.

*XSPICE and trtol.* With the controller in d_cosim, ngspice lowers trtol from 7 to 1 for the whole
circuit as soon as any XSPICE device is present. The whole macro bench then had not finished after
30 minutes. The deck sets ``xtrtol=7``, which keeps the usual truncation-error control, and the whole
bench with the stand-ins then took 15.5 minutes at tt on a loaded machine.

*Analyses run twice.* With ``.meas`` cards and a ``run`` command in the control section, ngspice in
batch mode runs the transient a second time after the control section. The second run found the
co-simulation already finished, so the controller was dead and the measures of that run failed. The
deck now runs its transient and its measures inside the control section only, with the windows passed
in by ``.csparam``.

*Access program after READY.* The access program waited for the latest end of calibration, 82 cycles
after the release, while calibration ends after 22 (ss, fs) or 32 cycles (tt, sf, ff). At ss the
idle cycles in between cost about 40% of an access cycle each, measured by stopping a copy of the
run every 250 ns, so 50 to 60 of them were about a quarter of the bench. The deck now stops the
transient when READY rises and alters the clock and the 22 program sources to the start that
follows, two cycles after READY, with the measurement windows to match. Calibration ends on one of
eight cycles (10 a code after the synchroniser), so the bench types in one branch of alters for each,
and a calibration that ends anywhere else keeps the latest start.

ngspice schedules a PWL source's next breakpoint only when a run passes one of its corners, so a
source altered in the middle of a run would step over its first new edges. Every program source
therefore keeps a corner at the setup time of each possible start, changed or not, and a moved source
carries the same corners, so the breakpoint that the old points scheduled is a corner of the new
ones. The bench reads back the first CE edge and fails unless it lies within 0.2 ns of its setup
time. At the corners with the controller in d_cosim, ngspice prints "Too many iterations without
convergence" when the run pauses at READY. A scratch copy of the old deck that only paused every
250 ns printed the same line at its first pause, and the moved program's figures at ss match those
of the uninterrupted old deck, so we read the line as the pause's report. Against the fixed start, the macro bench gave the same figures at tt (0 bit errors, 32
calibration cycles, code 3, idd_ua 161.59 uA, standby 0.188 uA) and at ss (0 bit errors, 22 cycles,
code 2, idd_ua 117.526 against 117.535 uA, standby 0.0921 uA), in runs of ``signoff sim
signoff/sumac.toml macro --corner tt`` and ``--corner ss``. It took 23.8 CPU-minutes at tt against
28.7, and 17.0 at ss against 19.6, with the machine more loaded during the new runs.

*Tolerances tried.* With reltol at 2e-3 in place of 1e-3, the macro bench at ss kept code 3 after 32
calibration cycles where it keeps code 2 after 22 (idd_ua 118.98 uA), because code 1's write of the
replica passes there by a small margin (review R23). With the gear method the same run took 27.9
CPU-minutes against 19.6 and gave 116.07 uA. Both were dropped, and the deck keeps the trapezoidal
method at the default tolerances.

CI run time
-----------

CI builds everything, runs the project's tests, then the three drawn blocks' configurations and
the macro's at six jobs. Six is what memory allows, because five macro corners and an access corner
take about 19.5 GB. The macro corners are the first rows of the configuration, so they take five of
the six jobs from the start, and the access corners and the per-sample testbenches pass through the
sixth until the macro corners end. Cutting the per-sample testbenches first, and then the macro
testbench, therefore shortens the run at both ends.

The table gives the minutes of each testbench's runs in the CI run of commit 58defa5 on a clean clone
(129 minutes on 8 cores, before) and in the CI run of commit 2b8d416 (33 minutes, 1994 s, after).
The after figures come from ``python3 scripts/run_minutes.py build/signoff/*`` in that run's clone,
which sums each run's time from its command file to the end of its log. Each run is one ngspice
process on one thread, so this is close to its CPU time, but the model testbench runs two ngspice
processes at once, so its CPU time is up to twice its figure. The two runs were made on machines
under different load, so the ratios overstate what each change bought. The paired runs in the
notes of each testbench, each on one machine, give the gain of each change alone.

The last column is the CI run of commit c08bccc, which changed only documents and the datasheet's
generator, on another host (below).

========  ====  ================  ==================================================  ===================================================
Bench     Runs  Before (minutes)  After (minutes)                                     c08bccc, Intel host (minutes)
========  ====  ================  ==================================================  ===================================================
macro     5     234               87.7 (tt 21.9, ff 20.9, sf 16.1, ss 14.5, fs 14.2)  130.0 (tt 31.8, ff 31.4, sf 24.5, ss 21.9, fs 20.2)
msbwrite  600   170               28.7 (2.9 s a sample)                               47.5 (4.8 s a sample)
saoffset  1000  126               18.8 (1.1 s a sample)                               29.1 (1.7 s a sample)
pulse     5     38                10.3                                                27.5
model     9     38                12.5                                                24.4
drift     2     19                4.8                                                 11.8
cell      205   17                1.6                                                 2.4
latch     2     9                 2.1                                                 5.0
access    5     7                 3.5                                                 4.0
total           about 660         170.1                                               281.8
========  ====  ================  ==================================================  ===================================================

The faults took 824 s in the run before and 88 s after. The dummy-gate fault now runs on the sense
tile's configuration against the tile's own stored-0 margin (0.1 minutes, five corners of the tile
testbench in place of five of the access testbench), and the WWLB fault on the model's rows at the
interior points (1.5 minutes, two model runs in place of five). The kept-code fault runs the
controller's testbench (under 0.1 minutes), and the missing-via fault LVS of the array (0.1
minutes). The three drawn blocks' configurations took 2.3 (array), 0.1 (replica) and 0.4 (sense)
minutes of testbench runs.

In the run of 2b8d416 the build took 1.5 minutes and the drawn blocks' configurations 0.9. The macro
configuration's testbenches ran from 2.4 to 31.8 minutes and its faults to 33.2. The macro corners
ended at 16.7 (fs), 16.9 (ss), 18.5 (sf), 23.3 (ff) and 24.3 minutes (tt), while the access corners
(to 6.0 minutes) and the 600 MSB-write samples (to 21.8) passed through the sixth job. The offset
samples ended at 25.7 minutes, and the model, pulse, latch, cell and drift testbenches took the last
6 minutes. Every figure of doc/results.csv is within 0.3% of the CI run of commit 36749a9 but for the
testbenches' CPU minutes and these: the controller's standby current at tt (1.70 to 1.82 nA) and ff
(12.42 to 12.57 nA), whose windows now come 50 cycles earlier after the controller's clock stops, the
cell's read current (0.1 to 0.3% lower, from the cell testbench's new steps) and the row
cell_read_current (38.14 to 37.98 uA). The verdicts are those of the runs before: the three drawn
blocks SIGNOFF PASS and the macro SIGNOFF OPEN on supply_current, core_supply_current and
dummy_slope.

The CI run of commit c08bccc on a clean clone with an empty HOME ran on an 8-core Intel Xeon at
2.6 GHz, where the runs above were on an 8-core AMD EPYC. It took 57 minutes (3416 s), with the same
verdicts, and every figure of doc/results.csv but the macro testbench's CPU minutes came out within
0.01% of the run of 2b8d416 (``scripts/datasheet.py record`` on its spec folder, compared row by
row). Each
testbench took 1.1 to 2.7 times its minutes on the EPYC host; the pulse (2.7), drift (2.5), latch
(2.4) and model (2.0) testbenches, which run while five or six jobs share the machine, slowed most.
The build and the drawn blocks took 3.1 minutes. The macro corners ended at 23.4 (fs), 25.1 (ss),
27.7 (sf), 34.6 (ff) and 35.0 minutes (tt), the MSB-write samples at 32.9 and the offset samples at
38.5. The pulse, latch and cell testbenches then ended at 46.9 minutes, the model at 49.4 and the
drift at 53.0, and the faults took the last 3.9 minutes (234 s against 88 s). The minutes come from
``scripts/run_minutes.py`` and the times from the run folders' file times.

Bit cell
--------

*Write of a 1 stalled.* With a minimum 0.42 um write pfet, Q stopped near 0.73 V at sf (1.4 V, 0 C),
where the write nfet stops conducting and the weak nfet holds against the pfet alone. b0 took 2.8 ns to
write a 1. The b0 write pfet is now 0.84 um, and both write-gate widths grow by 0.21 um a bit position.

*Read bump.* With a read nfet of minimum length the bump on QB was 165 mV at tt and 195 mV at ff,
against 150 mV, in scratch runs of the cell. The read nfet is now 0.35 um long.

*Cell testbench.* The cell testbench holds b0 and b7 at Q = 1 for 40 ns against WBL = 0 with the
write gate off, then reads both on one row. RWL rises in 100 ps through 200 ohm, and each RBL is
precharged and loaded by a sense tile, the column's other 15 read drains and 8 fF of wire. The read
bump is the larger of the two cells' peak rise on QB, and the read current is b0's peak current into
RBL. The figures below come from the schematic, one run of ``signoff sim signoff/sumac.toml cell
--corner X --samples 0`` at each corner.

======  ==============  =================  =====================
Corner  Read bump (mV)  Read current (uA)  Lowest Q at hold (mV)
======  ==============  =================  =====================
tt      118             96.8               1800
ss      74              44.4               1400
ff      125             101.2              1791
sf      84              62.2               1400
fs      74              46.0               1400
======  ==============  =================  =====================

Over 200 mismatch samples at ss (``--corner ss --samples 200``) the read current has a mean of 44.3 uA
and a sigma of 2.11 uA, so mean less 3 sigma is 38.0 uA against 10 uA. A 200-sample run at ff gives a
bump of 127 mV mean, a sigma of 3.1 mV and at most 136 mV. At ff b7's Q settles 8.9 mV below VDD
within about 10 ns, and no ff sample lost more than 11.3 mV.

The earlier scratch runs gave 127 mV at tt and 135 mV at ff, 46 uA at ss and 39 uA at -3 sigma. The
same testbench with each RBL held at VDD by a source gives 126 mV at tt and 135 mV at ff, which suggests
that the scratch runs held RBL at VDD, while here RBL falls during the read. The RWL edge is sharper
than the row driver's (140 to 280 ps, 10 to 90%, in a scratch run into the same RWL load), and a
300 ps ramp lowers the bump at ff from 125 mV to 122 mV, so the bump is on the safe side. The same
ramp lowers the read current at ff from 101 uA to 98 uA, far above the 10 uA budget either way.

*Slow settling.* The long weak devices couple QB into Q, so a write close to the minimum pulse settles
only after 10 to 20 ns. The minimum passing pulse is therefore judged on QB at the end of a 20 ns
cycle, the same timing as the controller's read-back. b0 at sf needs 1.19 ns when judged after 9 ns
and 0.97 ns after 18 ns.

*Cell testbench time.* The cell testbench ran all of its 46 ns at a largest step of 10 ps, 4,626
time points, although only the read needs short steps. RWL's top is now listed every 10 ps for its
first 0.3 ns, so each listed point is a breakpoint where the read current and the bump peak (40.62 to
40.71 ns at every corner), and the largest step is 0.5 ns elsewhere. A run takes about 280 time points.
With ``signoff sim signoff/sumac.toml cell --corner X --samples 0`` the figures moved as below, and the
hold figures did not move.

======  ==================  ===================
Corner  Read bump (mV)      Read current (uA)
======  ==================  ===================
tt      118.77 to 118.63    97.46 to 97.32
ss      74.58 to 74.53      44.60 to 44.48
ff      126.05 to 125.88    101.86 to 101.74
sf      84.31 to 84.22      62.55 to 62.43
fs      73.82 to 73.77      46.28 to 46.15
======  ==================  ===================

Against a run at a 1 ps step over the first 40 samples at ss, the read current is now within 0.05% on
every sample, where the 10 ps step read the mean 0.24% high and the sigma 0.62% low. Over the 200
samples of ``--corner ss --samples 200`` the read current's mean went from 44.52 to 44.39 uA and its
sigma from 2.126 to 2.137 uA, so mean less 3 sigma is 37.98 uA where it was 38.14 uA. The 200
samples took 107 CPU-seconds against 506 in paired runs.

*MSB ratio at sf.* b7's minimum passing pulse is 0.68 of b0's at sf, against 0.6. b7's write of a 0 is
set by the QB inverter's 0.5 um pfet charging the gates of the weak devices, and a wider write gate
does not speed that up. A shorter QB pfet would fix it but makes b0's write of a 1 the limit, at
about 0.22 ns at tt, so the codes must be retuned with it. This is open.

Write path
----------

*Wordline edge.* The far-end WWL edge was 150 ps with a 4 um driver. A taper to a 16/6 um driver
gives 65 ps at tt and 118 ps at ss.

*WWL to WWLB skew.* The WWLB path is one stage shorter, and the skew reached 105 to 130 ps at ss. A
small first WWLB inverter brings it to 25 ps at ss.

*Shortest code.* A plain starved line could not make code 0 shorter than about 0.23 ns, because the
line's own delay and about 100 ps of widening in the gate and drivers add to it, and pulses under
0.16 ns were lost. A copy of the line without starving now sets the start, so the code sets only the
difference, and the gate and driver edges are balanced. A single output inverter left a runt WPULSE
of 0.54 V at code 0, and a three-stage taper fixed it.

*Pulse-width measure.* Integrating the time that WWL spends above VDD/2 under-read code 1 at fs by
6% and showed a false smallest step of 1.28. The testbench now measures the two 50% crossings.

*Time step.* A largest step of 0.5 ns put the starved ramps 20% off. The pulse testbench uses 0.1 ns,
which agrees within 1%.

*Pulse testbench time.* The pulse testbench took 150 to 160 CPU-seconds a corner on a lightly shared
machine, and 38 CPU-minutes over its five corners in the CI run of commit 58defa5. Three quarters of
it were the 18 bisection trials, each a 97 ns run at a largest step of 0.1 ns (about 1,180 time
points), and most of the rest were the three 162 ns runs of the codes up to the first passing one. A
code whose first write fails cannot pass, so each code now runs to 42 ns first, just past its first
read, and only a code whose first write passes runs the whole sequence. The short run takes the same
steps as the first 42 ns of the long one, so the widths do not change. The top of each bisection
(2 ns for b0, b0's passing widths for b7) is now simulated after the eight halvings, and only for a
side that passed at none of them. The drift testbench has the same two changes. Every printed figure
of both testbenches is unchanged to the last digit at every corner. The time points fell by 17% for
the pulse testbench (27,088 to 22,602 at tt) and by 15% for the drift testbench (29,109 to 24,721 at
ss). In paired runs of ``signoff sim signoff/sumac.toml pulse --corner X --samples 0 -j 1`` against
commit 58defa5, on a machine loaded by other simulations, the five pulse corners took 935
CPU-seconds against 1,087, and the two drift corners 343 against 399. The drift testbench's cold
bisection repeats the pulse testbench's b0 search at ss and sf bit for bit, and dropping it would
save about a third of drift, but the crossings document quotes its figures, so it stays.

*Time step of the minimum pulses.* At 1.4 V the trials near b0's and b7's minimum pulses are decided
on cells that have not settled at the read. At ss, QB sits between 0.56 and 1.1 V at 46.3 ns for
widths within 3% of the answer, against a threshold of 0.7 V, so the answer moves with the time step.
With the trials at a largest step of 0.05 ns in place of 0.1 ns, b0's minimum passing pulse rose by
2.1% at ss and by 5.5% at sf. At 0.025 ns it rose by 2.7% at ss (0.8275, 0.8451 and 0.8497 ns), and
b7's ratio fell by 3.5 to 6.6%, so the kept margin at ss is about 1.79 rather than 1.84. With a
largest step of 2 ns, which would cut a trial from about 1,180 time points to 370, b0's minimum
passing pulse moved by +3.4% at ss and -2.8% at ff, and was unchanged at tt, sf and fs. These were
scratch copies of the testbench's run deck with only the trials' step changed. The minimum pulses
therefore carry a few percent of step error at 1.4 V, and the trials keep 0.1 ns until a step is
chosen from a convergence study at every corner. The test write of 1 also depends on the test write
of 0 earlier in the same trial, because the cell has not settled 5.6 ns after the long write of 0.
At ss a test 1 of 0.3672 ns failed after a test 0 of 0.7891 ns (QB at 0.705 V at the read) and passed
after one of 0.7813 ns (0.579 V). After a test 0 of 2 ns, b0's write-1 minimum at ss came out at
0.4076 ns, the testbench's own figure. Both are open and listed. The pulse testbench's may_fail entry
still names test_open and test_close, the measures' old names, so a trial that left open0 or close1
unmeasured would void the run. No trial does, and the entry is left as it is rather than let such
a trial through.

*MSB write testbench time.* The MSB write testbench ran the whole 98 ns sequence at the 0.1 ns
largest step for every code from 0 up to the kept code. A typical sample made four transients of
about 1,160 time points each, and most of those points fell in idle cycles where nothing moved. The
testbench now searches from code 2, where most samples first pass, and steps down to the last
passing code or up to the first passing one, because a longer code never writes worse. A search run
ends at its first failing read-back, and a complete run of the kept code is used again. A typical
sample now runs code 2 in full, code 1 up to its first read-back and code 3 in full. ss sample 1
took 2,183 time points and 7,830 Newton iterations in place of 4,662 and 15,479.

Within a run the largest step grows to tstop/50 (1.96 ns) only in the idle cycle after each write,
from 1 ns after WEN falls until REN rises, and only once both cells sit within 20% of VDD of the rails
they were written to. The run stops at each change of step and sets or unsets nostepsizelimit, which
ngspice reads again on every resume. Every timed stop falls on an edge of the sources, so the step
history is unchanged, and a run that never coarsens matches an uninterrupted one to a few
microvolts. Two stretches keep the 0.1 ns step. In trial runs, coarser steps in a write cycle or
through the line's reset at WEN fall moved the next pulse by up to 0.7% (write 3 of code 2 at sf
sample 31 closed at 74.506 ns against 74.499 ns). Coarser steps between read 2 and write 3 moved a
marginal write 3 at sf sample 8 from 0.69 V to 1.08 V at its read-back. Both samples then kept a
different code.

======================  ============================  ==========  ================  ========  ===================
Corner                  first_pass_code (samples)     kept_code   kept_pulse_ns     failures  CPU a sample (s)
======================  ============================  ==========  ================  ========  ===================
ss, 40 samples          1 (1), 2 (38), 3 (1)          2 to 4      1.144 to 2.137    0         5.56 to 3.11
sf, 40 samples          2 (33), 3 (7)                 3, 4        1.288 to 1.985    0         5.88 to 3.04
fs, 40 samples          1 (1), 2 (39)                 2, 3        0.839 to 1.231    0         5.33 to 2.91
ss, 200 samples         1 (4), 2 (189), 3 (7)         2 to 4      1.144 to 2.253    0         6.04 to 3.04
======================  ============================  ==========  ================  ========  ===================

Every sample gave the same failures, kept_code and first_pass_code before and after, and the same
kept_pulse_ns in all printed digits. The read-back values of the runs that both testbenches made
differ by at most 1.1 mV (ss sample 4, code 2, 1.4013 V against 1.4024 V). The figures come from
``signoff sim signoff/sumac.toml msbwrite --corner CORNER --samples 40 -j 2 --out DIR`` (and
``--samples 200`` at ss) under ``/usr/bin/time``, with commit 58defa5 and the new testbench back to
back at each corner on a machine shared with other simulations. CPU is user plus system time divided
by the number of samples. A later run of the new testbench over 200 samples at sf and at fs gave no
failure, kept codes 2 to 4 (sf) and 2 to 3 (fs).

*Unresolved replica at the read-back.* At ss and fs the macro kept code 2 where the pulse testbench
keeps 3 (CI run of commit 2b8d416). Cause: the replica's test write of 0 at code 1 stops with the
cell between its rails, near its metastable point, and it is still there at the read-back 38 ns
later; its Q is driven only through the weak inverter of 4 um channels. With Q near 0.6 V the cell's
QB pull-down, through which the read stack discharges RBL, barely conducts, so RBL stays near its
precharge and the StrongARM decides a 0. Code 1 counts as passing, and the kept code 2 is the first
code that completes a write. The pulse and MSB write testbenches judge QB against VDD/2 1 ns into
the read and fail code 1. Scratch runs of the macro testbench at commit 38f25c7 (``signoff sim
signoff/sumac.toml macro --corner C`` with the replica cell's Q and QB, RBL16, SAE, DOUT16, WWL15 and
RWL15 saved, ended at READY) gave, at the first read-back of code 1's write of 0:

======  ==================  =======  =======  =================  ===========  ===================
Corner  WWL15 width (ns)    Q (V)    QB (V)   RBL16 at SAE (V)   DOUT16       codes before READY
======  ==================  =======  =======  =================  ===========  ===================
ss      0.680               0.563    0.538    1.356              0            0, 1
fs      0.554               0.629    0.532    1.403              0            0, 1
sf      0.614               0.810    0.008    0.345              1            0, 1, 2
======  ==================  =======  =======  =================  ===========  ===================

Q and QB are taken where RWL15 crosses VDD/2. At sf the cell had fallen back towards 1 by the
read-back, so code 1 failed and the controller went on to code 2, but Q was still at 0.81 V, so sf
sits on the same edge. Fix: not made yet; the case stays open as the pending row macro_first_pass.

Read path
---------

*Offset measure.* The first offset run gave 15.5 mV sigma, because DOUT was read before a slow
StrongARM had resolved and the SR latch's own mismatch decided. The testbench now bisects on the
StrongARM outputs and checks DOUT only at 100 mV either side, with a 2.5 ns window.

*Latch pair.* An nfet latch pair of 4 um2 took about 1 ns to resolve at 1.4 V, with too much gate load
on the outputs, and at ss and 0 C the latch midpoint sits below both thresholds. The pair is now 1 um2
(W 4, L 0.25). Its share of the offset is 1.95 mV at ff, and the total stays near 5 mV.

*Kickback.* A common-mode kick of 0.25 to 0.3 V and bitlines slewing at 2 to 6 V/ns pulled DRBL
below the input threshold before the StrongARM resolved, so a stored 1 read as 0 at tt and ss. DRWL
is now released as soon as the timing replica trips, which freezes every DRBL, and SAE fires after it.

*Replica keeper.* The keeper on the timing replica beat its precharge at sf, so the operating point
started with SAE high. The keeper is now in series with an nfet gated by PREB.

*SR latch load.* A NAND SR latch loaded the StrongARM outputs differently with its state, which gave
11 mV of offset that depended on the previous data. Minimum inverters now buffer the outputs into a
NOR latch.

*DRWL timing.* A NOR-driven DRWL ran 60 to 140 ps behind RWL at 1.4 V. A NAND4 with TRBL as an input
and an inverter sized for 25 read gates now keep them within about 10 ps.

*Dummy slope.* Two cell read stacks in series discharged DRBL at 0.51 to 0.58 of a cell's slope, and
higher at 1.8 V. The lower read nfet was lengthened to 0.45 um, which gave 0.47 to 0.54 on the tile.
Measured in the core's access testbench on the schematic, with the lighter sense tile below, the
ratio was 0.54 to 0.61, and the lower read nfet is now 0.9 um long, which gave 0.46 (fs) to 0.55 (ff).
With the drawn array and sense tile the ratio moved to 0.39 (fs) to 0.56 (tt): the window in which
it is measured (RBL falling from 100 to 300 mV) also sees the skew between DRWL and the far-end RWL,
which grew at 1.4 V with the extracted wordline. This is open; the stored-0 margin stays above
200 mV at every corner.

*Dummy bitline drop.* A first planted fault drew the dummy stack's lower nfet 4.5 um long in place of
0.45 um, and the access testbench hardly moved (stored-0 margin 454 mV down to 366 mV at tt). Most of
the DRBL drop at sense enable is charge shared into the stack's internal nodes, which sit at 0 V
before DRWL rises, not the stack's discharge. The planted fault now ties the dummy gate low, which
the stored-0 margin row catches at every corner. The charge-sharing share of the reference is open
and is to be looked at with the read-yield sweep.

*Offset window.* With the drawn tile, 431 of the 1000 offset runs of the first CI run with it gave no
value ("the decision does not change within +-100 mV"), starting at tt and 1.4 V. The StrongARM
outputs carry about 10 fF of wiring each in the drawn tile, so a 100 mV input took longer than the
3.2 ns transient to reach DOUT. The brackets now run for 6 ns and the bisection steps for 4 ns, and a
run of two samples at tt and 1.4 V (``signoff sim signoff/sumac.toml saoffset --corner tt --at
vdd=1.4 --samples 2``) gave values again.

*Offset bench start.* At ff, 1.8 V and 0 C the offset bench printed nothing, because it held CLK
high from the start and the timing block's operating point settled with SAE already high. The bench
now starts from a CLK edge, and the nominal run there gives 21.3 mV (Crossings, drift and read
yield). At 1.4 V the nominal offsets moved by less than 0.1 mV (12.3 mV at ss, 14.6 mV at ff, before
the input pair was doubled).

*Offset bench time.* The offset row runs the offset testbench 1,000 times in CI (200 samples at each
of the five corners at 1.4 V), and in the CI run of commit 58defa5 these took about 126 CPU-minutes.
Each run checked DOUT at -100 mV and +100 mV with two transients of 6 ns and bisected the threshold
with nine of 4 ns, all at a 20 ps step. Before each of the eleven transients the differential was set
with ``alterparam`` and ``reset``, and every reset parses the circuit and the kit's models again.

The bitlines now start from two sources that reach them through 1 kH each. The inductors are shorts
for the operating point. In a 6 ns transient their current moves by about 1 pA, which puts less than
1 uV on a bitline, so the bitlines float and take the kickback as they did from ``.ic``. ``alter``
sets the differential, so the circuit is parsed once a run. The decision is still the sign of OUTR
minus OUTD at 4 ns, and the two DOUT brackets are unchanged. Between them a secant search takes the
place of the bisection. It keeps a bracket on the sign and takes each new point from the pair that
stayed undecided longest (the bracket ends, or the last two points), at the latest time at which both
splits were still below half VDD. It places the point 0.1 mV past the estimate towards the farther
bracket end, so that both ends close in. The search stops at the bisection's last width of
200 mV / 512 and reports the same secant between the final ends. A run now takes 4 to 9 transients,
6 on average, in place of 11. The first bracket keeps the 20 ps step because the SAE edge is measured
on it, and every other transient uses 50 ps. In scratch copies of the testbench that searched samples
1 to 8 down to 0.02 mV, the 50 ps step moved the threshold by 0.03 mV at most at tt and 0.07 mV at ff.

==================  ========================  =======================  =========================
Corner, samples     Sigma before, after (mV)  Mean before, after (mV)  CPU a sample before, after (s)
==================  ========================  =======================  =========================
tt, 40              5.843, 5.863              -9.150, -9.120           3.76, 1.54
ss, 40              5.573, 5.577              -7.842, -7.886           3.39, 1.54
ff, 40              6.027, 6.011              -10.283, -10.303         3.33, 1.67
sf, 40              5.928, 5.945              -9.443, -9.443           3.71, 1.72
fs, 40              5.505, 5.533              -7.217, -7.227           3.85, 1.75
ss, 200             5.018, 5.016              -8.008, -8.008           3.94, 1.56
ff, 200             5.623, 5.612              -10.406, -10.435         4.02, 1.48
==================  ========================  =======================  =========================

The figures come from ``signoff sim signoff/sumac.toml saoffset --corner CORNER --samples 40 -j 2
--out DIR`` (``--samples 200`` for the last two rows) at commit 58defa5 and with this change, on the
same seeds. The CPU time is user plus system time from ``/usr/bin/time`` over the whole command, tile
extraction included, divided by the samples, on a machine shared with other simulations. Every
sample's SAE edge is the same as before to 0.01 ps. The mean difference in one sample's offset is
0.08 to 0.11 mV, and at tt, ss and sf no sample moved by more than 0.2 mV, half the bisection's last
step. At ff and fs the 4 ns split saturates within about 0.2 mV of the threshold, so the threshold is
found less closely there, and the largest difference was 0.42 mV (ff, sample 180 of 200).

*SR latch start.* At ff the operating point sometimes left the SR latch between its states (DOUT at
1.07 V in sample 180 at 1.4 V, 1.36 V in the nominal run at 1.8 V and 85 C). DOUT then settled during
the decision and kicked DRBL through their 86 aF of coupling, so near the threshold the decision was
no longer monotonic in the input, and the result depended on which points a search visited. Sample
180 gave -15.82 mV with the bisection and -16.24 mV with the secant search, and with the latch
started at either rail by ``.ic`` it gives -16.01 and -16.00 mV. The testbench now starts the latch
with DOUT low, so the first bracket must drive it high. Over the 200 samples at ff the sigma is then
5.613 mV (5.623 mV with the old testbench, 5.612 mV with the search alone) and the mean -10.42 mV,
and no sample differs from the old testbench by more than 0.31 mV.

*Slope error hid the access fault.* The access testbench printed an error when DRBL was frozen before
RBL had fallen 300 mV, so with the planted dummy-gate fault the run at ss gave no value at all, and
the stored-0 margin row could not go from pass to fail. The slope ratio is now the ratio of the two
falls over the window, so a DRBL that stops inside it gives a low ratio, which its row fails.

*Latch clock skew.* CLKL to CLKLB skew was 110 ps at ss, and resized clock stages bring it to 25 ps.

Supply current
--------------

The first cut drew 149 uA at tt in the macro testbench against the specification's 150 uA, with the
controller still in d_cosim. The core alone must now stay within 115 uA, so that the routed
controller's 15 uA leaves 20 uA of margin.

*Split by block.* A scratch run of eight alternating reads and writes on the core alone (schematic,
tt, code 3, a supply for each block and for four groups inside the sense tile and nine inside the
timing block) gave the split below. The same run after the changes in the next paragraphs gives the
second column.

.. list-table::
   :header-rows: 1

   * - Block
     - First cut (uA)
     - Now (uA)
   * - sense tiles: precharge
     - 9.8
     - 9.2
   * - sense tiles: StrongARM
     - 32.8
     - 18.4
   * - sense tiles: buffers and SR latch
     - 6.9
     - 5.8
   * - sense tiles: DOUT drivers
     - 8.2
     - 6.5
   * - timing: latch clocks
     - 6.6
     - 6.6
   * - timing: sense enable
     - 5.6
     - 3.9
   * - timing: precharge, REN, DRWL, WEN and the rest
     - 14.4
     - 13.5
   * - write drivers
     - 25.4
     - 25.4
   * - row drivers
     - 9.3
     - 9.3
   * - pulse generator
     - 8.9
     - 8.9
   * - array
     - 7.5
     - 7.5
   * - input latches
     - 6.7
     - 6.7
   * - predecoders
     - 1.9
     - 1.9
   * - total
     - 143.9
     - 123.6

The StrongARM was the first place to look, because all 17 fire on every read. Its input pair keeps its
1.5 um2 for the offset budget but is drawn 1.5/1 in place of 3/0.5, which halves the drain junctions
on X1 and X2. The nfet latch pair went from 4/0.25 to 2/0.25, the pfet latch pair from 1 to 0.42 um,
and the tail switch from 2 to 1 um. X1 and X2 lost their own reset pfets, since they recharge through
the latch nfets while the outputs are reset. The SR latch pfets went from 1.26 to 0.84 um and the
precharge pfets from 0.84 to 0.42 um. These cut the StrongARM's share by 14 uA and the sense-enable
driver's by 1.7 uA. Over 200 mismatch samples at ff and 1.4 V (``signoff sim signoff/sumac.toml
saoffset --corner ff``, schematic tile) the offset sigma went from 5.1 mV to 5.3 mV.

*REN released at the trip.* REN fell three stages after SAE, so a stored 1 pulled its RBL to 0 V on
every read. REN now falls one stage after the timing replica trips, with DRWL, so both bitlines stop
before SAE. At tt the RBL of a stored 1 had still fallen to 0.30 V by SAE, since it slews at about
4 V/ns, so the precharge share fell by only 0.6 uA.

*Trapezoidal ringing.* With a supply per block and the trapezoidal method, the replica column's supply
showed -2 uA and an unused supply of the timing block +5.5 uA, which no device can draw. The
capacitive currents through the supply sources ring with trapezoidal integration. Gear integration
removes both, and the split above is taken with it. On the single supply of the whole core the two
methods differ by about 1 uA (144.9 and 143.9 uA), so the macro testbench keeps the faster
trapezoidal method.

What remains is mostly fixed by the function: the write drivers charge eight write bitlines of 40 to
80 fF (wire and the graded write gates' junctions) on every write, each read toggles eight DOUT lines
of 20 fF, and every write flips 16 cells whose weak devices have 1.7 um2 gates on QB.

*With the drawn blocks.* The first CI run with the extracted array, replica column and sense tiles
gave 158.4 uA for the core and 159.0 uA in all at tt (macro testbench), over both the 115 uA of our
own row and the specification's 150 uA. The same scratch split (gear, tt, code 3), now with the
extracted blocks and a supply for each group of pull-ups inside the timing block, the sense tile,
the write and the row drivers, gave 154.8 uA for the core:

.. list-table::
   :header-rows: 1

   * - Group
     - uA
   * - sense tiles: StrongARM restore (outputs, X1, X2)
     - 29.5
   * - sense tiles: bitline precharge
     - 10.4
   * - sense tiles: SR latch and its input inverters
     - 8.7
   * - sense tiles: DOUT drivers (20 fF loads)
     - 8.5
   * - write drivers: WBL
     - 24.3
   * - write drivers: NAND
     - 5.6
   * - array (cells flipping, QB's 4 um weak gates)
     - 9.0
   * - pulse generator (WPULSE 3.3, delay 3.1, buffers 1.8, NAND 0.6)
     - 8.9
   * - row drivers: WWL and WWLB 6.0, write path 3.3, RWL 3.2
     - 12.5
   * - timing: latch clocks 6.6, SAE 6.6, WEN 4.1, DRWL 3.6, REN 2.9, PREB 2.8, TRBL 1.4, RD 0.7
     - 28.7
   * - input latches (Q 3.5, DB 2.4, keeper 0.8)
     - 6.6
   * - predecoders
     - 1.9

The write bitlines (40 to 90 fF each, mostly the graded write gates' junctions), the cells' weak
gates and the DOUT loads are set by the function and the pattern, which flips every cell written
and every DOUT read. The StrongARM's restore is about 70 fC a tile a read. Three changes were
measured on the scratch split, each on the extracted netlist:

- The output dummies' gates tied to VSS: no change (29.55 against 29.54 uA), because a device with
  gate, drain and source on one node stores no charge between them.
- REN released from TRBL itself in place of the first stage after the trip: 0.4 uA less in the
  precharge. At tt the RBL of a stored 1 falls to about 0.1 V anyway, because it slews at about
  4 V/ns and the far end of RWL falls late, and the StrongARM's kickback pulls every bitline down by
  a further 0.3 to 0.4 V. Not adopted.
- Every wiring capacitance on OUTR and OUTD removed, as the bound of what the layout can give:
  7.7 uA less. Half the input pair's area gave 3.8 uA less.

The drawn tile was then rerouted (Sense tile supply charge, under Layout), for about 3.3 uA, and the
input pair doubled for the offset row (Offset on the drawn tile), for about 7 uA more. The scratch
split with both gave 158.4 uA for the core (sense tiles 60.8 uA), and the macro testbench gave 164.0 uA
for the core and 164.7 uA in all at tt, in the CI run of the drawn core (clean clone of
commit 18d78e3). The specification's 150 uA and our own 115 uA are therefore not met. The first cut's
StrongARM resizing, REN at the trip and the tile's reroute are the three recorded attempts, and the
rows stay listed. What is left would take a change of the cell (weak devices with less gate on QB,
shared write-bitline diffusions between mirrored rows) or of the sense scheme.

*Standby by block.* The macro testbench gave 24.2 uA with the clock stopped at ff, 1.8 V and 85 C in
the CI run of commit 18d78e3, against the stretch limit of 5 uA. The same scratch split, with the
clock stopped low after eleven accesses and the current averaged over the last 60 ns of a 340 ns run
(gear, ff, extracted array, replica column and sense tiles), gave 19.1 uA for the core:

=================  ====
Block              uA
=================  ====
row drivers        10.6
write drivers      2.8
array              1.5
sense tiles        1.2
input latches      1.1
timing             0.8
pulse generator    0.6
predecoders        0.5
replica column     0.0
=================  ====

The row drivers leak 0.66 uA each. With the clock stopped, each driver holds about 22 um of pfet and
6 um of nfet off, and 16 um of that is the WWL pull-up, sized for the far-end wordline edge and the
WWL to WWLB skew (80 ps at ss against 100 ps). A high-threshold WWL pull-up would take roughly 6 uA
off the standby figure, but it slows the very edge that the write edge ratio and the skew rows hold,
so it needs the pulse testbench at every corner before it can go in.

*High-threshold WWL pull-up.* The WWL pull-up is now a pfet_01v8_hvt of the same 16 um. The scratch
split at ff, 1.8 V and 85 C (clock stopped after twelve accesses, current averaged over the last
60 ns, gear, extracted blocks, half-size write driver in both runs) gave 10.6 uA for the core in
place of 17.9 uA, and 3.3 uA for the row drivers in place of 10.6 uA. The pulse testbench met every
row at all five corners with it. At ss the WWL to WWLB skew rose from 79 to 85 ps and b0's minimum
passing pulse over the far-end edge fell from 6.1 to 4.5 (4.2 at ff, the lowest). The drift testbench
gave a margin of 1.89 at ss and 1.81 at sf, and the MSB write testbench had no failure in 200 samples
at sf and fs. The macro testbench on commit 1aed78e (``signoff sim signoff/sumac.toml macro``) gave
15.2 uA of standby at ff, 1.8 V and 85 C, against 23.6 uA before, with 0 bit errors and code 3, and
161.6 uA at tt. The stretch row's 5 uA is still three times away. Half of what leaks now goes through
other pull-ups that are off with the clock stopped: the write drivers' WBL pfets, the RWL pull-ups,
the WWL taper's Y stage and the data latches' outputs, each 1 to 1.6 uA, and each sits in a path
whose edge a binding row holds. The array (1.5 uA) and the sense tiles (1.2 uA) take most of the
rest.

The model's pulse error rose with this change, because the model adds the far-end edge to a cell
fitted with a fixed edge, and the high-threshold pull-up gives a slower far-end edge (163 to 205 ps at
ss) whose cost the model overstates. At ss the chain's b0 pulse stayed at 0.83 ns while the model's
rose from 0.90 to 0.93 ns, so the error went from 8.4% (half-size write driver alone) to 11.7%,
against 15%. The half-size write driver had already moved it from 2.9%, since the chain's b0 pulse
fell from 0.88 to 0.83 ns while the model, fitted without a write driver, did not move; that cause
is not traced further. The other corners stay within 6.5%, and the planted WWLB fault still gives 24
to 30% at tt and ss. The model's replica now first passes at code 3 at tt and ff, one code later than
the pulse testbench's, because code 2's far-end pulse falls 2 to 3% short of the model's b0 minimum
there. The controller's testbench takes its codes from the recorded sweep and was updated to match.

*Fault patch out of date.* The planted fault wwlb_pulldown_minimum is a patch of the row driver's
script, and its context holds the WWL driver's line. Once the pull-up changed, the patch no longer
applied, and the faults check would have failed for that reason alone. The patch was written again
against the new script, and in a patched copy the model testbench at tt still gave 24.5%, so the
fault is caught as before.

*With the routed controller.* The macro testbench now carries the routed controller as the kit's
standard-cell transistors at tt and ff, on a supply of its own, in place of d_cosim and its stand-in
output stage. Its netlist is typed out from the flow's final netlist by scripts/controller_spice.py,
with each net's routed wire capacitance from the SPEF lumped to ground (102 cells, 1,257 transistors,
244 fF of wire). One run of ``signoff sim signoff/sumac.toml macro --corner tt`` on the tree of commit
6a4c255 (extracted array, replica column and sense tiles, every other block of the core from its
schematic) gave the figures below, and the same run at ff the second column.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - controller_idd_ua, alternating reads and writes
     - 3.55
     - 3.93
   * - core_idd_ua
     - 164.0
     - 192.3
   * - idd_ua
     - 167.5
     - 196.3
   * - standby_ua (clock stopped)
     - 0.22
     - 23.6
   * - bit_errors (512 bits read)
     - 0
     - 0
   * - calibration_cycles, kept code
     - 32, code 3
     - 32, code 3

The controller is well within its own 15 uA, because its clock is gated once READY is high and only
ADDR, WE and CE pass through it while the core reads and writes. The core's figure is the same as in
the CI run with d_cosim, so the sum rises from 164.7 to 167.5 uA at tt, where the stand-in output
stage's 0.7 uA gives way to the controller's 3.55 uA. The supply-current rows of the specification
and of the core stay unmet for the reasons above.

The kit's standard-cell netlists give no junction areas, so the controller's drains and sources carry
no junction capacitance in these runs. A scratch copy of the tt deck (ngspice run by hand, not through
signoff) gave every device of the kit's cells a diffusion as wide as the device and 0.29 um long on
each side, which overstates the inner nodes of stacks, where the diffusion is shared. It gave 4.25 uA
for the controller, 163.9 uA for the core and no bit errors, so the junctions add about a fifth to the
controller's current and the controller stays well within its 15 uA.

*Write driver at half size.* The write driver was sized for the b7 column's bitline (16 b7 write gates
and 8 fF), and its NAND for that driver. Both were halved: the NAND to 0.5 um pfets and 0.75 um nfets,
and the WBL inverter from 6/3 to 3/1.5. That takes charge off DN, WEN and the data latches' outputs
as well as the driver's own drains on WBL. A scratch supply split of the core alone (tt, extracted
array, replica column and sense tiles, eight words written, then eight reads each followed by a write
of the inverse, averaged over those 16 cycles, gear integration, a supply for every block and for every
pull-up net inside the schematic blocks) gave:

.. list-table::
   :header-rows: 1

   * - Group
     - Before (uA)
     - After (uA)
   * - write drivers: WBL
     - 24.2
     - 23.2
   * - write drivers: DN
     - 5.7
     - 2.8
   * - timing: WEN
     - 3.6
     - 2.6
   * - data latches
     - 5.3
     - 4.7
   * - core in all
     - 160.4
     - 155.6

With the change, ``signoff sim signoff/sumac.toml macro --corner tt`` (commit 069e878) gave 161.8 uA
(core 158.2 uA, controller 3.65 uA), 0 bit errors and code 3, against 167.4 uA in the CI run of
commit 50243da. The pulse testbench at all five corners met every row, and b7's minimum passing pulse
over b0's rose from 0.47 to 0.52 at tt and ff, because b7 writes a 0 into a WBL that is held by a
weaker nfet. The MSB write testbench at ss (200 samples) had no failure. This is the fourth attempt on
the supply-current rows, and both stay open.

*What is left.* In the same split the core's 155.6 uA divide as sense tiles 63.0, timing 27.8, write
drivers 26.1, row drivers 12.4, array 9.0, pulse generator 8.9, input latches 6.1 and predecoders
2.4 uA. Almost all of it is charge into loads that the function sets. The write bitlines carry the
graded write gates' junctions of 16 rows. The timing block's largest nets (SAE 5.6, the latch clocks
5.7, DRWL, PREB and REN about 2.3 each) run to 17 tiles, 16 row drivers or 26 latches. Each sense
tile takes about 3.7 uA. In a split with the tile's schematic (3.0 uA a tile) the StrongARM's restore
of its outputs and inner nodes took about half, and the bitline precharge, the SR latch and the DOUT
line the rest, and the offset row holds the StrongARM's input pair at 3 um2. The 115 uA of our own row would need about 40 uA more, which is more than the sense tiles'
StrongARMs and the write bitlines could give together even at half their charge. A cell redrawn with its
write-bitline diffusions at the row edge, shared between mirrored rows, would take roughly 8 uA off
the write bitlines (the drawn cell has them in its middle, between the write nfet and pfet),
and gating the replica column's tile once calibration is done would take about 2 uA more, with a
port from the controller that the core does not have yet. A StrongARM for every column is the
specification's read scheme, so the core's row is out of reach with this cell and sense scheme. The
specification's 150 uA is 12 uA away.

Calibration logic
-----------------

*d_cosim bit order.* The node lists of a d_cosim instance run from the vector's top bit down to bit 0,
so the first input node is bit 24 (Q16) and the first output node bit 27 (CAL_FAIL). The macro deck
lists them in that order.

*d_cosim delay.* d_cosim adds its own output delay of 1 ns by default, on top of the bridges' delays.
The deck sets ``delay=0.1n``.

*Unknown replica data at gate level.* In a gate-level run of the routed controller, an unknown read
from the replica column made every state unknown, and READY never rose. The RTL's ``if`` statements
had hidden this. The reset testbench's replica model now powers up at a defined value, and its read
output stays unknown only until the first read.

*Port buffers in the flow.* The stock flow buffered the ports with delay buffers, which cost 0.5 ns on
the pass-through paths at ss and left 0.18 to 0.29 ns of setup slack. Plain buffers
(``BUFFER_PORTS_ARGS``) and a setup repair margin of 0.5 ns give 0.40 ns.

*Slack extraction.* The OpenROAD release here has no ``sta::find_corner``, so the slack script failed.
It now uses ``worst_slack`` with ``-corner`` for each corner.

*Flow in the build.* The flow bench ran the whole flow from the RTL each time it was called, 2.5 to
4 minutes a run on this machine. ``make flow`` (part of ``make all``)
now builds the routed controller into build/flow, and it reruns only when the RTL, flow/config.mk or
the SDC change. The flow bench only times that database, and fails when it is missing.

*RC corners.* The slack script read the build's 6_final.spef at both Liberty corners, which the flow
extracts with the platform's nominal rules. It now extracts the routed database twice with the kit's
OpenRCX rules (the maximum set for ss_n40C_1v40 and the minimum set for ff_n40C_1v95), which gives
263 fF and 219 fF of wire capacitance in all, against 244 fF at nominal. On the database built from
the constraints below, the setup slack is 0.208 ns with the RC corners against 0.213 ns with the
nominal extraction, and the hold slack 0.180 ns against 0.177 ns, so the wires of this small block
barely move it.

*Input latch timing.* The SDC gave the core-side ports 0.3 ns of setup and hold, as estimates for the
core's input latches. The latch testbench (bench/latch.sp) bisects the data edge against the closing
CLK edge of the A0 latch (loaded by its predecoder, driven by buf_2 as routed) and of the WE latch
(loaded by the timing block, driven by buf_6), both edges of D, with the latch clocks from the
core's own timing block and all 26 latches on them. Times are taken at the core's CLK pin. A trial
passes when Q is within 10% of the right rail 1 ns after the edge and again 1.85 ns after it. The figures below come from
the schematic, with ``signoff sim signoff/sumac.toml latch --corner ss``, ``--corner tt`` and
``--corner ff``.

======  =========  =========  ==========  ==========  =================
Corner  A0 setup   WE setup   A0 hold     WE hold     CLK to CLKL
======  =========  =========  ==========  ==========  =================
ss      0.404 ns   0.381 ns   -0.142 ns   -0.090 ns   0.191 ns
tt      0.116 ns   0.109 ns   -0.027 ns   -0.013 ns   0.101 ns
ff      0.081 ns   0.077 ns   -0.010 ns   0.001 ns    0.090 ns
======  =========  =========  ==========  ==========  =================

The setup is set by D falling (0.40 ns at ss, against 0.17 ns for D rising), where DB and X rise
through the input inverter's 0.42 um pfet and the pass gate, and it is more than the estimate. The
hold is set by D rising and is at most 0.001 ns, so data may change at the CLK pin's edge itself.
The SDC now sets the core-side ports' output delays to 0.5 ns (-max) and -0.1 ns (-min), 0.1 ns
beyond the worst figures, and the rows latch_setup and latch_hold hold the latch to them. With
these constraints the rebuilt controller has 0.208 ns of setup slack on the pass-through path from
WE (0.413 ns with the old delays) and 0.180 ns of hold slack on the reset synchroniser, with no
routing violation (``signoff sim signoff/sumac.toml flow --corner tt``).

*Latch testbench time.* With a largest time step of 5 ps each trial of the latch testbench took about
8 s, and a run at tt stopped at its 10-minute limit after 76 of its 96 trials. A largest step
of 20 ps brings a trial to about 2 s and moved the A0 latch's rising setup at tt by 1.4 ps (27.3 ps
against 28.7 ps, scratch runs). A whole run now takes 4.5 to 6 minutes a corner.

Each trial then still set its data edge with ``alterparam`` and ``reset``, which parses the circuit
and the kit's models again 96 times a run. The trials now alter the two data sources' PWL points,
and the CLK edge comes at 3.5 ns in place of 5 ns, which shortens every trial by 1.5 ns of static
operating point. The four setup and hold figures and the clock delay at ss and ff are unchanged in
every printed digit, and ``signoff sim signoff/sumac.toml latch --corner ss,ff -j 2`` took 126
CPU-seconds against 217 for the old testbench, on the same machine within a few minutes.

*Open outputs in the routed netlist.* The first typing-out of the routed controller stopped at the
clock tree's dummy load (a clkinv_1 whose output has no net) and at the tie cell's unused LO output.
Output pins of the kit's cells that are left open now get a node of their own, and an open input
still stops the script.

*Port order of the routed netlist.* OpenROAD writes the routed module's ports in alphabetical order,
not in the order of the RTL. The script takes the port order from the Makefile, which gives the RTL's,
so the controller's subcircuit keeps one interface whatever the flow writes.

Layout
------

The array and the replica column are drawn by ``layout/sumac_array.tcl`` and
``layout/sumac_replica.tcl``, which share the cell procedure in ``layout/sumac_cell.tcl``. The cell
has two rows of devices: the nfets over a substrate tap on the lower edge and the pfets in an n-well
under an n-well tap on the upper edge. The write gate sits at the left with its gates across the
rows, so that grading widens the cell and not the row. The two weak devices share one 4 um gate, and
the standard inverter and the read nfet follow it. Odd rows are mirrored, so each tap, rail and
n-well serves two rows. WWL, RWL and WWLB run on metal 1 and are contacted at the cell's left edge
or over the read nfet, WBL and RBL run on metal 2, and the cell keeps poly inside itself. Metal 2
straps at the outer end of each block join the rails of all rows. The replica column uses the same
row pitch and wordline tracks, so it abuts the far end of the array's rows.

.. image:: layout_sumac_array.png

The pictures are made by ``make layout-png`` (scripts/layout_png.py with the klayout module).

*Sizes.* Every device has its schematic size (LVS matches sizes within 1%). The drawn sizes
against the budgets of the architecture's Blocks and budgets section are as follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn
     - Budget
   * - sumac_cell_b0
     - 7.535 x 2.75 um, 20.7 um2
     - 10 um2
   * - sumac_cell_b7
     - 9.005 x 2.75 um, 24.8 um2
     - 14 um2
   * - sumac_array
     - 133.6 x 44.0 um (132.3 um of cells and 1.3 um of straps)
     -
   * - sumac_replica
     - 8.8 x 44.0 um (7.5 um of cells and 1.3 um of straps)
     -

The cell misses its budget by about a factor of two. The weak devices' 4 um channels set it, because
the shared 4 um gate and its contacts take 4.5 um of every cell, or 12.4 um2 at the 2.75 um row
pitch, more than the whole b0 budget. No device was resized to fit.

*Extracted wire loads.* Magic's capacitance extraction (``signoff run signoff/sumac_array.toml``,
all coupling counted to the net) against the 0.15 fF/um estimates that the core carried:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Estimate
   * - WBL, 16 rows
     - 13.6 to 19.4 fF
     - 6.5 fF
   * - RBL, 16 rows
     - 8.4 to 9.8 fF
     - 6.5 fF
   * - WWL, 16 columns
     - 33.3 fF
     - 10.6 fF
   * - WWLB, 16 columns
     - 29.0 fF
     - 10.6 fF
   * - RWL, 16 columns
     - 34.7 fF
     - 10.6 fF

The wordlines are three times the estimate. The drawn row is 133.6 um long against the 71 um of the
floorplan estimate, and a drawn wordline carries 0.25 fF/um against the estimate's 0.15 fF/um. With
the row driver's output stages, the far-row RWL edge (10 to 90%) at ss is 448 ps in the array
testbench, against 62 ps in the replica testbench, which drives one cell. The WWL edge stays at
118 ps at ss, as on the pulse testbench.

*Block testbenches.* Each block is simulated alone on its extracted netlist. Row 15 is driven by
copies of the row driver's output stages and each column by the write driver's output stage, and each
RBL is loaded by the precharge pfet, a StrongARM input nfet and 1.5 fF of wire. The write pulse at WWL
is code 3's, the shortest of the corners at each supply on the pulse testbench (0.55 ns at ff for
1.8 V, 1.19 ns at fs for 1.4 V). Each write is followed by an idle cycle and a read, as in the
calibration. RBL is sampled at the shortest RWL-to-SAE time of the corners at each supply on the
access testbench (0.31 ns at ff, 0.58 ns at fs). A read counts as good when RBL lies at least
150 mV on its side of a reference that falls at half the column's stored-1 rate, as DRBL does. The
array writes B, A, B (A puts 1 in the even columns) so that every column writes 0 to 1 and 1 to 0.
The replica writes 0, 1, 0. Figures from ``signoff run`` of each configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - array bit errors
     - array worst margin
     - replica bit errors
     - replica worst margin
     - WWL pulse
   * - tt
     - 0
     - 529 mV
     - 0
     - 626 mV
     - 0.55 ns
   * - ss
     - 0
     - 368 mV
     - 0
     - 495 mV
     - 1.19 ns
   * - ff
     - 0
     - 576 mV
     - 0
     - 651 mV
     - 0.55 ns
   * - sf
     - 0
     - 498 mV
     - 0
     - 627 mV
     - 1.18 ns
   * - fs
     - 0
     - 430 mV
     - 0
     - 510 mV
     - 1.21 ns

A write pulse of 0.1 ns in a scratch copy of the replica testbench at tt gave 2 bit errors and a
margin of -627 mV, so the testbench does see a failed write. The array testbench takes about 40 s
of CPU a corner and the replica testbench 4 s.

*Cell rule faults.* The first cell had 17 faults in Magic's full rules: a metal 1 spacing of 0.10 um
between the WBL pad and the WWLB track, local interconnect ending flush with contacts (li.5), the
WWLB poly contact 0.19 um from the write pfet against 0.235 um (licon.9 with psdm.5a), and the n-tap
reaching the cell's side, where the n-well could not enclose it at a block edge. The metal 1 tracks
were spread to 0.14 um spacing, the interconnect was carried 0.08 um past each contact, both gate
contacts moved 0.045 um left, and the n-taps stop 0.18 um short of the cell's sides. The cell then had
no fault at b0 and b7.

*Strap vias.* The first replica column had 10 faults (m2.5 in KLayout's deck, met2.5 in Magic) at
the outermost rails, where the metal 2 straps ended at the rail's centre line and so did not enclose
the via. The straps now run 0.24 um past the outer rails.

*Sense time at ss.* A first array testbench sampled RBL 0.3 ns after RWL at every corner, the
shortest time to SAE of all five corners (ff). At ss, 22 of the 48 reads fell under 150 mV, with
the worst at 147 mV, because the slower RWL edge of a whole row leaves a stored 1 only 295 mV of
swing by then. The core's sense enable tracks the bitline and comes 0.70 ns after RWL at ss, 0.61 ns
at sf and 0.58 ns at fs (access testbench on the schematic, a scratch copy that also measured RWL).
The testbenches now sample at the shortest time of the corners at the same supply, and the worst ss
margin is 368 mV.

*Sense tile.* The precharge-and-sense tile is drawn by ``layout/sumac_sense.tcl`` at 7.40 x 28.96 um
(214.3 um2), one tile under each read bitline. From the bottom up it holds the dummy bitline's wire,
the logic row (the StrongARM's output buffers, the NOR SR latch and the DOUT driver) between a VDD and
a VSS rail, the dummy read stack and the tail switch, the StrongARM nfets in one column, and the
StrongARM pfets beside the two precharge pfets under a second VDD rail. The input pair and the nfet
latch pair are each split into two fingers and placed in two mirrored halves (dummy, latch, input,
input, latch, dummy), so both pairs are common-centroid with a dummy at each end. A dummy's gate and
outer diffusion are tied to VSS, so it only shares the drain of the latch nfet next to it, and OUTR
and OUTD each carry two such dummies. The pfet latch pair and the two reset pfets share one strip
with dummies tied to VDD at its ends, and both precharge pfets share one strip and one PREB contact.
Every device has its schematic size.

.. image:: layout_sumac_sense.png

*Dummy bitline wire.* DRBL carries its own copy of a read bitline: five metal 2 fingers between VDD
fingers, over metal 1 crossings tied to VDD, as an RBL runs between its neighbours over the
wordlines. Its gate track runs on metal 1 between two VSS shields, to keep the swing of the
StrongARM outputs off it. The junctions of the column's 15 other read drains are one off nfet of
their total width, as in the schematic. Magic's extraction (``signoff extract
signoff/sumac_sense.toml``, all coupling counted to the net) gives 13.2 fF on DRBL and 3.4 fF on RBL
inside the tile, so the tile adds 9.9 fF to DRBL against 8.4 to 9.8 fF for an RBL of the drawn
array.

*Tile testbench.* The sense testbench puts the extracted tile under a full read bitline of 16 b0
cells, 9.83 fF of RBL wire (the drawn array's largest) and 1.5 fF for the 10 um to the tile. DRBL
gets only the 1.5 fF, because the tile draws the rest. PREB, DRWL and SAE come from the core's own
timing block, loaded as in the core, and RWL from row 15's driver. One read cycle reads a stored 1
and a second one a stored 0, each with the SR latch starting from the opposite value, and DOUT drives
20 fF. A read counts as wrong unless DOUT moves to the stored value and RBL is on the correct side of
DRBL at sense enable. Figures from ``signoff run signoff/sumac_sense.toml``, extracted tile:

.. list-table::
   :header-rows: 1

   * - Corner
     - Read errors
     - Stored-1 margin
     - Stored-0 margin
   * - tt
     - 0
     - 486 mV
     - 281 mV
   * - ss
     - 0
     - 415 mV
     - 219 mV
   * - ff
     - 0
     - 431 mV
     - 263 mV
   * - sf
     - 0
     - 418 mV
     - 259 mV
   * - fs
     - 0
     - 394 mV
     - 186 mV

The run had no DRC error in KLayout's deck or Magic's full rules and an LVS match (40 devices, 8
ports), and took about 36 s for all five corners, with extraction and the rule checks.

*Access testbench with the drawn tile.* Once sumac_sense has its layout key, every bench of the macro
simulates the tile's extraction. At tt (``signoff sim signoff/sumac.toml access --corner tt``, with
and without ``--schematic``) the figures moved as follows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted tile
   * - Read access, CLK to DOUT
     - 1.23 ns
     - 1.77 ns
   * - SAE edge, 10 to 90%
     - 135 ps
     - 243 ps
   * - RBL and DRBL apart, stored 1
     - 1079 mV
     - 1235 mV
   * - RBL and DRBL apart, stored 0
     - 391 mV
     - 224 mV
   * - DRBL slope over RBL slope
     - 0.50
     - 0.31
   * - Read errors
     - 0
     - 0

Each tile adds 2.9 fF of wiring to SAE, so its edge is slower and its 50% point 51 ps later. Each
StrongARM output carries about 10 fF of wiring, because it runs from the pfets at the top of the tile
to the buffers at the bottom. That slows the StrongARM's regeneration, mostly on the stored 0 with
its smaller input: the column reading a stored 0 changed DOUT 0.54 ns later, and the one reading a
stored 1 0.29 ns later. The extracted access times at the other corners are 1.57 ns (ff), 3.49 ns
(sf), 3.32 ns (fs) and 4.19 ns (ss), against 8 ns.

*Dummy bitline counted twice.* With the drawn tile the stored-0 margin in the access testbench fell
to 224 mV at tt, 180 mV at ss, 219 mV at ff, 201 mV at sf and 153 mV at fs, against 150 mV. The
cause is that the core still adds its estimate of a whole read bitline (53.5 um, 8.0 fF) to each
DRBL, on top of the 13.2 fF that the tile now draws. DRBL then falls at 0.26 to 0.31 of RBL's rate
in place of 0.5, so the reference sits too close to a stored 0. The fix is in the core's wire
estimates: a DRBL keeps only the 10 um to its tile (1.5 fF), as an RBL does. A scratch copy with
that change gave 190 mV (fs) to 284 mV (tt) over the five corners, with slope ratios of 0.34 to 0.41.
DRBL then still outweighs RBL by about 3.3 fF in the core, because the core carries 6.5 fF for the
array's RBL against the 8.4 to 9.8 fF of the drawn array, to which the tile's wire was matched. We
expect that gap to close when the core takes the array's extraction. The core now keeps only the
10 um run on each DRBL and takes the array's extraction; at tt the stored-0 margin is then 305 mV,
and 205 mV at fs, the lowest.

*Planted access fault.* Because every bench simulates the extracted tile, the planted fault that
ties the dummy stack's top gate to VSS changes the Magic script as well as the schematic, and its
build remakes the netlists, the layout and the LVS netlist, so LVS still matches. In a patched copy
after ``make all``, the access testbench at tt gave a stored-0 margin of 5.4 mV and one read error.

*Sense tile supply charge.* A scratch supply split of the core (tt, extracted blocks, alternating
checkerboard reads and writes at 50 MHz) put the StrongARM pfets, which restore OUTR, OUTD, X1 and
X2 after every read, at 29.5 uA of the macro's current, and the restore is set almost wholly by the
capacitance of the two outputs. Each output carried about 26 fF, half of it wiring. The four
matching dummies also had their gates on the outputs, and their outer diffusions added junctions. We
tied each dummy's gate and outer end to VSS, so an output keeps only the drain that its dummy shares
with the latch nfet, and the outer ends go to a VSS spine on metal 1 to the right of the drain
tracks. The dummies are now in the schematic, since LVS no longer drops them. OUTR's gate track now
stops at its last latch gate and joins its drain track there, in place of a run to the top of the
tile, and each output's drain track starts at its lowest drain.

The charge was measured with a scratch copy of the tile testbench that gives the tile its own
supply, lets CLK fall at 12 ns and integrates the tile's supply current from 1.5 to 21.5 ns, which
covers one read with its restore and bitline precharge (tt, the extracted tile of
``signoff run signoff/sumac_sense.toml``). The wiring is Magic's extraction of the tile, with every
coupling counted to the net.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Tile supply charge, read of a stored 1
     - 168.2 fC
     - 162.8 fC
   * - Tile supply charge, read of a stored 0
     - 109.7 fC
     - 99.5 fC
   * - Charge in the restore half (CLK low), stored 1 and 0
     - 91.2 and 65.5 fC
     - 88.1 and 60.4 fC
   * - OUTR and OUTD wiring
     - 10.5 and 10.0 fF
     - 8.6 and 8.6 fF
   * - Of which OUTR to OUTD
     - 3.0 fF
     - 1.9 fF
   * - Drain junction area on each output
     - 2.11 um2
     - 0.79 um2
   * - Dummy gates on each output
     - 2 (1/0.25)
     - none
   * - Nominal offset at ss, 1.4 V
     - 12.3 mV
     - -10.4 mV
   * - Nominal offset at ff, 1.4 V
     - 14.6 mV
     - -13.9 mV
   * - Read access at ss and tt
     - 3.87 and 1.70 ns
     - 3.65 and 1.61 ns
   * - Offset sigma at ff, 1.4 V, 200 samples
     - 9.5 mV
     - 8.6 mV

The mean of the two reads fell from 139.0 to 131.2 fC a tile, which is about 3.3 uA for 17 tiles at
one read every 40 ns. The offsets are nominal runs of ``signoff sim signoff/sumac.toml saoffset
--corner ss --at vdd=1.4 --samples 0`` (and ``--corner ff``), and the access times come from
``signoff sim signoff/sumac.toml access --corner ss`` and ``--corner tt``, all with the extracted
tile. The offset sigma comes from ``--corner ff --at vdd=1.4 --samples 200 -j 2`` on the same seed,
also with the extracted tile. Before and after it is above both the 8 mV of the offset row and the
5.3 mV that the schematic tile gave. With 20 samples it was 10.7 mV before and 9.8 mV after. The offset changed sign because OUTR lost more wiring than
OUTD. The two totals are now equal, so what remains must come from how the wiring is shared out:
OUTR couples 1.27 fF to X1 against 1.05 fF from OUTD to X2, 0.33 fF to DRBL against 0.20 fF, and
0.12 fF to SAE against 0.29 fF. These runs did not separate the three. Two variants were run and
dropped. Spreading the drain tracks to equal spacings around TAIL saved no charge and took the
offset to -11.9 mV (ss) and -15.8 mV (ff). NOR pfets of 0.42 um in the SR latch, tried in a scratch
copy of the extracted netlist, saved a further 2.7 fC a read but delayed DOUT after SAE on a stored
0 from 804 to 938 ps at tt. The access margins and the dummy slope ratio did not move (306 mV
stored-0 margin and 0.56 at tt, 241 mV and 0.41 at ss).

*Offset on the drawn tile.* The offset row runs on the extracted tile, and there the sigma was
9.8 mV over 20 samples at ff and 1.4 V (8.6 mV over 200), against 5.3 mV on the schematic tile. The
drawn input pair is two fingers of 0.75/1 where the schematic had one device of 1.5/1, and the
kit's mismatch model gives the narrow fingers more spread. To find the device that sets it, the
20 sample decks of that run were run again with one pair resized in the extracted netlist (scratch
script, same seeds): the input pair at twice the area gave 6.6 mV, the pfet latch at twice the width
9.6 mV and the nfet latch at twice the length 9.3 mV. The input pair is now 3/1 a side, drawn as two
fingers of 1.5/1, and ``signoff sim signoff/sumac.toml saoffset --corner ff --at vdd=1.4 --samples
20`` gives 6.4 mV. An input pair of 2.25/1 a side gave 7.7 mV at ff and 7.4 mV at ss, too close to
the limit. A faster SAE edge (the sense-enable driver doubled, 155 against 272 ps at ff)
left the sigma where it was (9.9 against 9.8 mV), so the edge is not the cause. With the larger pair the access
testbench gives 3.52 ns, 793 mV and 216 mV at ss and 1.59 ns, 914 mV and 273 mV at tt (read access,
stored-1 and stored-0 margins). The larger gates cost supply current, as the next section says.

Python model
------------

The model and its testbench are described in the Python model section of the documentation. These
are the failures met while building them. Every figure here comes from the model testbench
(``signoff sim signoff/sumac.toml model``) on the schematic write path and cells, with the
extracted sense tile.

*Run time of many instances.* The first cell fit put all 64 mismatched cells of one temperature in
one netlist and bisected them together, which took 222 s of CPU for one temperature in a scratch
run. Each cell switches at its own time, so the number of time steps grows with the cells as well
as the cost of each step: nine bisection steps at one supply took 36 s for 64 cells in one deck and
1.2 s for four. The fit now runs one
deck a bit position (four samples, both supplies), which with the other decks brings a whole corner
to about 295 s of CPU (1474 s for the five corners of ``make model-sweep`` at commit 5cfc8ee, at
most two ngspice processes at once), just inside the 5 minutes planned.

*Operating point at ss.* The first run at ss, 1.4 V and 0 C passed its 10-minute limit. The write
chain's operating point needed about 4000 iterations of gmin stepping before every transient, which
made each bisection step of the reference about four times longer than at tt. With
``gminsteps=0`` ngspice goes from the direct attempt to source stepping, which converges in about 200
iterations; one transient of the chain took 8.6 s of analysis against 36 s. Every deck of the model
sets it.

*Noise at a balanced latch.* Input-referred noise from .noise at the StrongARM's balanced operating
point with SAE high came out at 17 to 116 mV, because at DC both X nodes sit within 20 mV of ground
and the input pair is in triode with almost no gain. The noise is now taken with SAE part-way up
(the highest of 0.6 to 0.35 VDD at which the reset devices still hold both outputs above 80% of
VDD), where the pair is saturated, and gives 2.0 to 5.4 mV at tt.

*Interpolation in supply.* With times interpolated linearly between 1.4 and 1.8 V, the model's b0
pulse at ss was 14.7% above the write chain at 1.6 V and 42 C (0.650 against 0.566 ns) and 12.4%
at 1.7 V and 20 C, close to the 15% of the specification, while it was within 3.6% at the corners
themselves. Interpolating the reciprocal of each time, a rate, gives 7.2% and 6.0% (0.607 and
0.546 ns) from the same fit, in runs of ``signoff sim signoff/sumac.toml model --corner ss`` with the
code of commit 495fec2.

*Cells held at the ramp.* The cell fit first bisected each pulse down to its own ramp time, because a
PWL pulse shorter than its ramps has its corners out of order. b7 at 1.8 V, 0 C and a 140 ps edge
(175 ps ramp) at ff then came out at 186.0 ps, one bisection step above that bound, so it may never
have failed at all. A test pulse shorter than its ramps is now a triangle with the same 50% points,
the bisection starts at 20 ps, and a cell that passes every trial fails the run. The same cell now
needs 194.6 ps.

