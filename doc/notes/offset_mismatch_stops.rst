Offset bench stopped over mismatch
==================================

The offset bench at typical, with every device's mismatch drawn, stopped in some samples with 'timestep too small', so signoff gave the row input_offset no figure. Earlier runs stopped at 1.188 us in sample 4 of 8 and in samples 19 and 21 of 30. Once the wire loads were dropped from the residue stage, the first 8 samples all ran (signoff sim signoff/ronta.toml offset --corner typical --samples 8 -j 1, run folder /work/runs/offset/before8), and sample 4 printed 0.449 mV. Both causes found since then lie in the bench, and the circuits are unchanged. Every run below is on the schematic at typical, with signoff sim signoff/ronta.toml offset --corner typical -j 2 and the sample count given.

Every message named vrefp. That node is the first in the deck's order that no source fixes, so it is named whenever the whole solution fails. In the waveforms of a stopped run it stayed at 0.84999 V.

Steps into unmarked source ramps
--------------------------------

The transient stops follow the mechanism of the note 'Whole-IP runs stopped a few nanoseconds after clock edges'. The bench placed fine breakpoints after the rise of each phase and around the digit change ahead of it. The fall of TRK (1 to 2 ns after the rise of P1), the falls of the phases and their early copies, the digit change 6 ns after a rise and the release of PD had only the corners of their own sources. After such a corner the solver doubled its step to 0.2 ns and more. The next step then crossed the threshold of the buffer inside the ramp and was rejected, and every shorter step failed down to 6e-22 s.

Which sample stopped depended on the exact step pattern. A copy of the bench that only saved every node moved the stop from sample 19 to sample 15 (run folder /work/runs/offset/diag21). That run stopped at 675.685 ns, 0.35 ns into the fall of P2, after steps of 50, 100 and 200 ps from the source's corner. The stop of sample 19 (1.18813 us) lies inside the fall of TRK, as did the earlier stop of sample 4.

The bench now places breakpoints every 0.25 ns over each of these ramps, with pulse and PWL sources on dummy resistors. The first version missed the release of PD, and sample 29 then stopped at 10.35 ns, inside its ramp (run folder /work/runs/offset/fix30).

Operating point in power-down
-----------------------------

Sample 21 failed its operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient start all failed, every node ended as nan, and the first singular matrix was reported at xdut.xpb.xofp.boost. In power-down the top and bottom plates and the op-amp inputs have no DC path but leakage and the 1 Tohm shunt. From the all-zero start the boost and top nodes of the bootstrapped output switches have none either, until their control gates have settled. A copy of the bench that runs 1 ns of transient reproduced the failure in 10 s a sample (run folder /work/runs/offset/trop21). Three remedies were tried in turn.

1. .nodeset values of 0 V on the op-amp inputs and on every plate (run folder /work/runs/offset/trop21_n1). Sample 21 converged only by source stepping, and the singular matrix moved to xdut.xpb.xosp.boost.
2. .nodeset values of the power-down state on the ground, drain, boost and top nodes of all eight output switches (run folder /work/runs/offset/trop21_n2). All 21 samples converged by dynamic gmin stepping, and all 30 then ran (run folder /work/runs/offset/fix30b). The same bench at reltol 1e-4 failed the operating point of sample 25 (run folder /work/runs/offset/reltol30), so this remedy only moved the failure.
3. An operating point from ngspice's transient start alone (optran 0 0 0 1n 1u 0), which runs 1 us from every node at 0 V, as at power-on, and skips the Newton, gmin and source stepping. It converged in all 30 samples, both at reltol 5e-4 and at 1e-4, without the nodesets (1 ns copies, run folders /work/runs/offset/op30_optran_nons_5e-4 and op30_optran_nons_1e-4). This is kept, and the nodesets are gone.

The plates start from the values that power-on gives them (0.1 to 0.2 V) instead of their leakage values (below 0.08 V). Every plate is driven before the first step, and the input offsets moved by at most 5 uV (final30 against fix30b). The CPU time of a sample did not grow measurably.

Runs
----

The following table gives each 30-sample run, with the mean and sigma of the samples that ran and the span of mean and 3 sigma.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run folder
     - Stops
     - Mean
     - Sigma
     - Mean and 3 sigma
   * - Before the fix
     - /work/runs/offset/s30
     - sample 19 at 1.18813 us, sample 21 at the operating point
     - -0.062 mV (28 samples)
     - 0.309 mV
     - -0.99 to +0.86 mV
   * - Breakpoints over TRK and the falls, output-switch nodesets
     - /work/runs/offset/fix30
     - sample 29 at 10.35 ns
     - not judged
     - not judged
     - not judged
   * - Breakpoints over every ramp, output-switch nodesets
     - /work/runs/offset/fix30b
     - none
     - -0.036 mV
     - 0.342 mV
     - -1.062 to +0.990 mV
   * - Breakpoints over every ramp, transient operating point (kept)
     - /work/runs/offset/final30
     - none
     - -0.036 mV
     - 0.343 mV
     - -1.066 to +0.994 mV

With every sample run, the row misses 1 LSB (0.977 mV) on both sides. The samples range from -0.755 mV (sample 10) to +0.549 mV (sample 26). The first 8 samples, which CI runs, give -0.579 to +0.732 mV. A sample takes about 95 s of CPU time.

The rows stage_nulling_residual and offset_digit_shift come from the same bench without mismatch and a 5 mV imbalance. With the kept bench they read -0.011 and 0.068 mV at typical (final30), -0.006 and 0.044 mV at slow, and -0.002 and 0.061 mV at fast (signoff sim signoff/ronta.toml offset --corner slow,fast --samples 0 -j 2, run folder /work/runs/offset/corners).

Accuracy of the figure
----------------------

The new breakpoints left every operating point unchanged, but they moved the samples' input offsets by 0.067 mV rms and by up to 0.158 mV (s30 against fix30). The breakpoints added over PD and the later digit change moved them by at most 2 uV. Samples 1 to 11 were run again with reltol 1e-4 in place of the bench's 5e-4 (run folder /work/runs/offset/reltol11). They moved by 0.053 mV rms and by up to 0.107 mV (sample 4, 0.430 to 0.323 mV), and 1e-4 costs about 25% more CPU time. At 5e-4 a sample's figure is therefore good to about 0.1 mV, the resolution that the bench's comment had taken to lie far above its tolerances. At 1e-4 the 29 samples of reltol30 that ran (sample 25 failed its operating point there, before the transient start was taken) gave a mean of -0.049 mV and a sigma of 0.375 mV, so mean and 3 sigma span -1.175 to +1.077 mV. The miss does not come from the tolerance.
