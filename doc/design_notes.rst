Design notes
============

Each failure met while designing SUMAC, with its cause and the fix. Figures name the run that made
them, and all of them come from the schematic with estimated wire loads unless a note says otherwise.

Macro simulation time
---------------------

The macro testbench simulates about 3,500 transistors for 137 cycles of 20 ns. Its time limit was set
from timing runs at tt, as follows.

*10-cycle timing run.* Ten accesses (writes and reads of words 0, 1 and 15) on the core alone, with
first-cut stand-ins for the blocks that were still being designed, took 158 s of analysis at tt,
about 15 s a cycle. The cause was the print step of 0.05 ns, which ngspice also takes as its largest
time step, so even idle phases were resolved in 50 ps steps. With a print step of 0.5 ns and the
trapezoidal method the same run took 64 s (about 6 s a cycle), and the average supply current moved
by 0.6%. Print steps of 1 ns and 2 ns saved only another 3 to 10% and moved the current by up to 1.5%,
so 0.5 ns was kept.

*XSPICE and trtol.* With the controller in d_cosim, ngspice lowers trtol from 7 to 1 for the whole
circuit as soon as any XSPICE device is present. The whole macro bench then had not finished after
30 minutes. The deck sets ``xtrtol=7``, which keeps the usual truncation-error control, and the whole
bench with the stand-ins then took 15.5 minutes at tt on a loaded machine.

*Analyses run twice.* With ``.meas`` cards and a ``run`` command in the control section, ngspice in
batch mode runs the transient a second time after the control section. The second run found the
co-simulation already finished, so the controller was dead and the measures of that run failed. The
deck now runs its transient and its measures inside the control section only, with the windows passed
in by ``.csparam``.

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
