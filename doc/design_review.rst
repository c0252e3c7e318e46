Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification and its locked limits (cases R1 to R7). A second review of the plan added cases C1 to
C3, and a review of the first cut and of the plan's later parts added R8 to R16. Each fault is listed
with the case that fails, how serious it is, what was changed, and the bench or run that covers it.
No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - One dummy read bitline fed all 17 StrongARM reference inputs. Its load was 5 to 9 times that of
       an RBL, and 17 amplifiers kicked it back at once, so a stored 1 read as 0 at ss, 1.4 V, 0 C.
     - high
     - Each sense tile has its own dummy read bitline with exactly one StrongARM input, discharged at
       half the rate of a cell's RBL. Sense enable comes from an nfet replica discharge.
     - access bench, which prints RBL minus DRBL at sense enable for both stored values with all 17
       tiles in place (rows sense_margin_one and sense_margin_zero at every corner). The read-yield
       sweep (``make read-yield``, one column, 200 samples at ss and sf, outside CI) gave no error;
       see Crossings, drift and read yield.
   * - R2
     - The controller launched its core-side outputs on the rising edge that closes the core's
       latches, inside their hold time at ff, and the external inputs crossed its multiplexer too late
       for a 1 ns setup.
     - high
     - Core-side outputs launch from falling-edge flops, and the external setup is 3 ns.
     - Controller testbench (falling-edge launch). The flow's setup and hold rows, with the core-side
       output delays taken from the latch testbench at ss and ff (rows latch_setup and latch_hold).
       The macro testbench at ff carries the routed controller as standard-cell transistors, so the
       controller-to-core timing there is simulated directly (0 bit errors, code 3, in a run of the
       macro testbench at ff; the macro rows at ff in CI).
   * - R3
     - The macro bench's CPU budget was 2 to 5 times too small for about 3,200 BSIM4 devices over 130
       cycles.
     - high
     - The seconds per simulated cycle were measured at tt before the bench's time limit was set, and
       the limit is twice the projection. The deck uses KLU.
     - The 10-cycle timing run at tt recorded in the design notes. The macro bench at every corner in CI.
   * - R4
     - The offset budget counted only the input pair. A minimum nfet latch pair adds about 110 mV at ff.
     - high
     - Offset sigma is budgeted over all three pairs. A 4 um2 nfet latch pair proved too slow at
       1.4 V, so the pair is 1 um2, and its share was measured at 1.95 mV at ff with only that pair
       mismatched.
     - saoffset at every corner and 1.4 V (row sense_offset). The share of each pair was taken in a
       scratch run, not in CI.
   * - R5
     - d_cosim draws no supply current, so the supply-current row leaves out the controller's clock
       power (20 to 45 uA at tt).
     - medium
     - The controller's clock is stopped by a clock gate after calibration. The macro bench carries the
       routed controller as standard-cell transistors at tt and ff.
     - The macro testbench at tt carries the routed controller on its own supply; row
       controller_supply_current (at most 15 uA at tt, 3.55 uA in a run of the macro testbench at tt)
       and supply_current with the controller in.
   * - R6
     - A minimum transmission gate writes in 30 to 45 ps at tt, shorter than the far-end wordline edge,
       so the trim would work on runt pulses.
     - medium
     - b0's minimum passing pulse at the far end must be at least 3 times the far-end wordline edge at
       every corner. The transmission gate may take a longer channel.
     - pulse bench, which prints the far-end edge, each code's width and b0's and b7's minimum passing
       pulse (row write_edge_ratio at every corner).
   * - R7
     - Binary-weighted starving gives code steps of only 14 to 25%, so a trim made cold at ss or sf
       leaves b0 cells failing once the die warms.
     - medium
     - The code is decoded so that each step lengthens the pulse by at least 1.3 times at every corner.
     - pulse bench (row code_step at every corner). The warm-up crossing (calibrate at 0 C, write at
       85 C) is the drift bench, rows drift_margin and drift_write at ss and sf in CI. The crossings of
       process with supply and temperature were run once outside CI (Crossings, drift and read
       yield), and the macro bench once at the three crossings on a later commit, which met the
       function and calibration rows at each.

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The pulse budget asked for a first pass at codes 1 to 5 at tt only. If ss first passes at code
       7, the controller keeps 7, which just passed, and nothing flags that the kept step of margin is
       gone.
     - high
     - The replica must first pass at code 6 or lower at every corner and crossing.
     - pulse bench, which prints the replica's first passing code (rows replica_first_pass at every
       corner and replica_first_pass_typical at tt). The pulse bench at the three crossings gave a
       first pass at code 2 or 3 (Crossings, drift and read yield).
   * - C2
     - A mismatch bench that applies one code found on a nominal replica tests codes that a real die
       would never keep.
     - medium
     - Each msbwrite sample finds its own first passing code with its own mismatched replica cell and
       pulse generator, keeps it plus one, and writes the b7 cell through the same pulse generator.
     - msbwrite (row msb_write). The other cells of the row and the columns are lumped loads there,
       so their mismatch is not drawn.
   * - C3
     - The model-agreement row could compare the model's fit with the simulation that it was fitted
       from, and show about 0% while the far-end cell needs a longer pulse.
     - medium
     - The reference minimum pulse is taken from the pulse bench on the far-end replica cell behind the
       real pulse generator, row driver and wire loads, at the far-end wordline's 50% points, which is
       also where the model defines its pulse. The fit must not use that run.
     - The model is not built yet. Its row model_pulse is listed as pending with this rule.

Review of the first cut and of the plan's later parts
------------------------------------------------------

The landed first cut was read as netlists and waveforms, and the changed parts of the plan were
reviewed again by a reviewer who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The planted access fault tied the dummy stack's gate low in the sense tile's schematic only.
       Once the tile is drawn, every bench simulates its extraction, so the fault would not be seen.
     - high
     - The fault's patch changes the Magic script as well as the schematic, and its build remakes the
       netlists, the layout and the LVS netlist, so LVS still matches.
     - faults check of sumac_sense, drawn: dummy_gate_tied_low fails the tile's own stored-0 margin
       (tile_margin_zero, under 1 mV at every corner against 150 mV)
   * - R9
     - The routed controller would pass DIN through port buffers, its multiplexer and output buffers,
       which draws 15 to 18 uA on the alternating pattern and takes the macro past 150 uA.
     - high
     - DIN goes straight to the core's input latches, and only ADDR, WE, CE, the replica data and
       CODE pass the controller. The core is held to 115 uA and the controller to 15 uA.
     - macro prints core_idd_ua, controller_idd_ua and idd_ua from separate supplies (row
       core_supply_current). The routed controller in the macro bench comes later and is listed.
   * - R10
     - With the routed controller, the extracted blocks and the fault reruns, CI would take 31 to
       44 minutes against its aim of 30.
     - high
     - Function rows stay on d_cosim, the flow bench times the database that the build made, and CI's
       wall time is recorded with every change that moves it.
     - CI wall time in the design notes. The flow runs once in the build and its bench times that
       database. The routed controller runs at tt and ff only, and ss, sf and fs keep d_cosim. A
       routed corner takes about 45 to 48 CPU-minutes, past the 25 minutes at which the bench is to
       be reviewed again, and CI stays well over 30 minutes; both are listed as pending.
   * - R11
     - At ss and fs a read in the cycle after a marginal test write finished the write, so the
       controller kept code 2 with only 1.19 times b0's minimum pulse.
     - medium
     - One idle cycle separates each test write from its read-back (10 cycles a code, at most 83
       cycles to READY). The pulse and msbwrite benches follow the same sequence. This did not remove
       the case: at ss and fs code 1's test write of 0 is still between the rails at its read-back
       and reads as passing, and sf sits on the same edge, so the macro keeps code 2 with no step of
       margin (pending row macro_first_pass).
     - row kept_margin on the pulse bench at every corner; controller bench cases "marginal write
       below threshold"; macro kept code against the pulse bench's first pass
   * - R12
     - The model's agreement row could not fail, because the reference used the same row driver and
       cell that the fit simulates.
     - medium
     - The cell is fitted alone, and the reference is the whole chain in the pulse bench, at interior
       points too.
     - model_pulse at every corner, model_pulse_inside (tt and ss at 1.6 V, 42 C) and
       model_pulse_skewed (sf and fs at 1.7 V, 20 C); the planted fault wwlb_pulldown_minimum, a WWLB
       pull-down left at minimum width, which the fit does not see and the write chain does, fails
       model_pulse_inside
   * - R13
     - The offset bench fired SAE with a 100 ps edge, sharper than the core's.
     - medium
     - The offset bench drives SAE from the core's own timing block, loaded by the other 16 tiles'
       tail switches, resets and SAE wire.
     - sense_offset; saoffset prints the SAE edge beside the offset
   * - R14
     - A stored 1 pulled RBL to 0 V on every read and RWL stayed up long after SAE, and kickback moved
       both floating inputs while the StrongARM resolved.
     - medium
     - REN falls with DRWL one stage after the timing replica trips, so both bitlines stop before SAE.
     - core_supply_current (listed, not met); read-yield sweep with both stored values at ss and sf
       (no error in 200 samples at each)
   * - R15
     - The sense margins were taken with abs(), so a swapped reference still showed margin.
     - low
     - The margins are signed, positive in the direction that reads correctly.
     - sense_margin_one and sense_margin_zero
   * - R16
     - The estimated wire loads of the array and the replica column sat inside their own netlists, so
       those could not serve as LVS schematics.
     - low
     - The loads moved to the core and were dropped once the blocks were drawn.
     - LVS of sumac_array and sumac_replica

Review of the drawn core
------------------------

The drawn core and the plan's changed parts were reviewed against the specification, which found
R17 to R28. Each comes into this table with the change that fixes it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R27
     - CI took about two hours on 8 cores on a clean clone of 58defa5, against its aim of 30 minutes.
       The macro testbench took about 234 CPU-minutes over five corners, msbwrite 170 over 600
       samples and saoffset 126 over 1,000, of about 660 in all.
     - medium
     - The offset testbench sets its differential without a reset and finds the threshold by a
       secant search, the MSB-write testbench searches the codes from code 2 and lengthens its step
       only where the cells have settled, the macro testbench moves its access program up to the
       cycle after READY, and the pulse, drift, cell and latch testbenches drop repeated and idle
       simulation. Two planted faults moved to shorter rows. No row, corner or sample count changed.
     - CI run of commit 2b8d416 on a clean clone with an empty HOME: 33 minutes (1994 s) on 8 cores,
       170 minutes of testbench runs, the same verdicts, and the figures of the run before within
       0.3% but for those listed in the design notes (CI run time). The aim of 30 minutes is listed
       as pending.
