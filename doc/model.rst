Python model
============

The model (``sumac/model.py``) predicts write failures, read errors, the bit error rate of each bit
position and the PSNR of images stored in SUMAC, over the code, the supply and the temperature. Its
parameters come from block simulations at one process corner, made by the ``model`` testbench
(``sumac/model_bench.py``) through the corner's own models. Every figure in this section comes from
the model unless it is called a transistor figure.

Write failure
-------------

A write of bit position b at code k fails when the cell's minimum passing pulse is longer than the
pulse that code k delivers at the far end of the wordline. Both vary under mismatch and are taken as
normal, so

    P_fail(b, k) = 1 - Phi((p_k - mu_b) / sqrt(sigma_b^2 + s_k^2))

where mu_b and sigma_b are the mean and spread of bit position b's minimum passing pulse at the far
end, and p_k and s_k the mean and spread of code k's pulse there. The minimum passing pulse of a cell
is the longer of its writes of 0 and 1, each judged on QB 1 ns into the read that follows an idle
cycle, as the controller reads back. Pulse widths are taken between the wordline's 50% points.

Each figure is simulated at the four ends of the ranges (1.4 and 1.8 V, 0 and 85 C) and
interpolated in supply and temperature. Times (mu_b, p_k, the wordline edge and delay) are
interpolated through their reciprocals, because a write or delay time goes roughly as one over the
drive current, which is far closer to linear in the supply than the time is. At ss, b0 needs 843 ps
at 1.4 V and 475 ps at 1.8 V (0 C); a straight line in time puts b0 14.7% slower than the write
chain at 1.6 V and 42 C, the reciprocal 7.2% (runs of an earlier cut of the cell fit). Spreads and the read figures are interpolated as
they are.

The cell and the row driver
---------------------------

The cell is fitted alone: each bit position's cell is driven through 200 ohm wordline sources with
a fixed edge (WWLB the complement of WWL, with the same 50% points), a 300 ohm and 15.1 fF write
bitline, and the controller's sequence (long write, test pulse, idle cycle, read). Four mismatched
samples of each bit position are bisected together at a 60 ps edge (10 to 90%), and the nominal
cell of each bit position at 60 and 140 ps gives the change with the edge. The row driver, loaded
as in the core, gives the far-end WWL edge, and the model takes mu_b at that edge by linear
interpolation between the two fitted edges. At ss and sf, 1.4 V and 0 C, the far-end edge (152 to
163 ps) lies past the second edge, so there the line is extended. This composition predicts the minimum passing pulse of
the far-end b0 replica, which is the figure compared with the transistors.

WWLB's own edge and its skew to WWL are not in the model. A row driver whose WWLB is late shows up as
a disagreement with the write chain (the planted fault ``wwlb_pulldown_minimum``), and the pulse
testbench holds the skew itself.

Three mismatched copies of the pulse generator and one row driver, each loaded as in the core
(the other 15 drivers on WPULSE, the row's wires and its 17 cells' gates as lumped devices), give
p_k and s_k for every code, and the far-end edge and delay.

Calibration
-----------

The replica is the nominal far-end b0 cell. Its first passing code is the first code whose pulse
p_k reaches the predicted mu_0, and the kept code is one step above it, saturating at 7, as the
controller picks it. Code 7 is kept, with the fail flag, when no code passes.

Read errors
-----------

A read is wrong when the StrongARM's offset and noise together exceed the RBL to DRBL split at sense
enable:

    P_sense = 1/2 [Phi((-m_1 - o) / sigma_s) + Phi((o - m_0) / sigma_s)],  sigma_s^2 = sigma_o^2 + sigma_n^2

with m_1 and m_0 the splits for a stored 1 and a stored 0 (positive when they read right), o and
sigma_o the offset's mean and spread, and sigma_n the input-referred noise. The splits come from the
read-yield testbench's column (one far-row cell, its bitline and the drawn sense tile, driven by the
timing block) without mismatch. The offset comes from four mismatched drawn tiles bisected together,
with SAE rising through 200 ohm in 0.3 ns. The noise is an estimate, because ngspice has no
periodic noise analysis: .noise is taken at a DC point that stands for the start of evaluation (SAE
part-way up, so that the input pair is saturated while the reset devices still hold both outputs
above 80% of VDD), and the input-referred density is integrated up to 1 GHz, which stands for an
evaluation window of 0.5 ns. The reset devices' noise is counted too, so the estimate errs high.

Bit errors and PSNR
-------------------

A write changes a random bit half the time, and only then can a failed write leave a wrong bit, so
the bit error rate of bit position b is

    BER_b = 1/2 P_fail(b, k) (1 - P_sense) + (1 - 1/2 P_fail(b, k)) P_sense.

For the PSNR, three seeded 64 x 64 8-bit images (a gradient, blocks of four levels, and a smoothed
texture) are each written over the one before it. Bit b of a pixel reads wrong with probability
q_b, where a failed write keeps the old bit wherever it differs and a sense error flips the bit read.
The expected squared error of a pixel is sum 4^b q_b (1 - q_b) + (sum 2^b s_b q_b)^2, with s_b = +1
for a written 0 and -1 for a written 1, and PSNR = 10 log10(255^2 / MSE). The lowest PSNR of the
three images is reported.

Comparison with the transistors
-------------------------------

The model's minimum passing pulse of the far-end b0 replica is compared with a transistor figure
that the fit does not use: b0's minimum passing pulse on the far-end replica through the whole
write chain of the pulse testbench (``bench/write_chain.spice``: row driver, write drivers, wire
loads and far-end replica), bisected on the bus with the width taken at the far-end WWL's 50%
points. The row model_pulse holds the two within 15% at every corner, and model_pulse_inside and
model_pulse_skewed hold them at 1.6 V and 42 C (tt, ss) and at 1.7 V and 20 C (sf, fs), inside the
ranges.

Results
-------

The figures below come from the model, except the write chain's column, which is a transistor
figure (schematic write path and cells, extracted sense tile). Each line is the model testbench of
the CI run of commit 36749a9 (``signoff run signoff/sumac.toml``), at the five corners and at the
points inside the ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's b0 pulse (ns)
     - Write chain (ns)
     - pulse_error_pct
     - First passing and kept code
     - PSNR at the kept code (dB)
     - BER of b0 at the kept code
   * - tt, 1.8 V, 27 C
     - 0.419
     - 0.419
     - 0.2
     - 3, 4
     - 535
     - 1.8e-49
   * - ss, 1.4 V, 0 C
     - 0.928
     - 0.831
     - 11.7
     - 2, 3
     - 219
     - 7.7e-18
   * - ff, 1.8 V, 85 C
     - 0.366
     - 0.371
     - 1.2
     - 3, 4
     - 200
     - 6.3e-16
   * - sf, 1.4 V, 0 C
     - 0.902
     - 0.874
     - 3.1
     - 2, 3
     - 146
     - 1.8e-10
   * - fs, 1.4 V, 0 C
     - 0.623
     - 0.585
     - 6.5
     - 2, 3
     - 726
     - 1.5e-68
   * - tt, 1.6 V, 42 C
     - 0.515
     - 0.493
     - 4.4
     - 2, 3
     - 191
     - 4.5e-15
   * - ss, 1.6 V, 42 C
     - 0.613
     - 0.586
     - 4.6
     - 2, 3
     - 208
     - 9.0e-17
   * - sf, 1.7 V, 20 C
     - 0.514
     - 0.497
     - 3.5
     - 3, 4
     - 275
     - 2.1e-23
   * - fs, 1.7 V, 20 C
     - 0.431
     - 0.436
     - 1.2
     - 2, 3
     - 439
     - 7.7e-40

At ss, sf and fs and inside the ranges at tt, ss and fs the model's replica first passes at code 2 and
keeps code 3, as the pulse testbench's replica does; the macro keeps code 2 at ss and fs
(signoff/pending, macro_first_pass). At tt and ff, and at sf with 1.7 V and 20 C, it
first passes one code later. Code 2's far-end pulse is 0.405 ns at tt and 0.358 ns at ff, 3% and 2%
short of the model's b0 minimum, while the pulse testbench's replica passes at code 2 there and the
macro keeps code 3. This moved with the half-size write driver and the high-threshold WWL pull-up,
before which the model gave 2 and 3 at every corner. The error is largest at ss, where the model adds
the slower far-end edge of the high-threshold pull-up (205 ps) to a cell fitted with a fixed edge
and overstates its cost (design notes, High-threshold WWL pull-up). The calibration testbench of the
controller takes the first passing codes from the recorded sweep.

At the kept code the write failures are far below the sense errors for every bit position but b0,
so the PSNR stays above 140 dB at every corner. In the sweep at tt, 1.4 V and 0 C it falls to 38 dB
at code 1 and 20 dB at code 0, where the low bit positions fail most writes that change them. The
offset spread from four tiles is 5.9 to 8.3 mV and the noise estimate 1.9 to 7.9 mV, except
19.5 mV at sf, 1.4 V and 0 C, where the SAE level that the noise point picks leaves the input pair
with little gain. The spreads of mu_b come from four samples a bit position and s_k from three
copies, so the failure probabilities far in the tails are rough; the pulse comparison uses only the
means.

With the planted fault ``wwlb_pulldown_minimum`` applied to a copy of the project at commit
5cfc8ee, ``signoff sim bench/model.toml model --corner tt`` gives 27.3% (model 0.418 ns, write
chain 0.574 ns), and the row model_pulse fails. The write chain then needs a longer pulse to write
1, which the model does not see. That run took 337 s of CPU, because the reference also bisects the
write of 1. On commit 1aed78e, with the half-size write driver and the high-threshold WWL pull-up,
the same fault gives 24.5% at tt and 30.1% at ss. The faults check now runs it on the rows at the
interior points, two runs in place of five, and a scratch run with the fault at tt, 1.6 V and 42 C
(``signoff sim signoff/sumac.toml model --corner tt --at vdd=1.6 --at temp=42`` on a patched copy of
commit cfb03b6) gave 26.5% (model 0.515 ns, write chain 0.701 ns), so model_pulse_inside fails.

Curves for the datasheet are in ``doc/model_sweep.csv``, written by ``make model-sweep`` from one
run of the model testbench at each corner's own supply and temperature: the pulse, the first passing
and kept codes, the PSNR and the bit error rate of each bit position against the code, and mu_b by
bit position, at 1.4, 1.6 and 1.8 V and 0, 27 and 85 C.

Run time
--------

A corner takes about 295 s of CPU (1474 s for the five corners of the sweep) and about 2.5 minutes
of wall time, with at most two ngspice processes at once; the reference's bisection through the
write chain is the longest deck. The points inside the ranges took 247 to 268 s each.
