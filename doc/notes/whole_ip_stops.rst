Whole-IP runs stopped a few nanoseconds after clock edges
=========================================================

The adc and wake benches stopped with "timestep too small" at random points, most often 9 to 10 ns after a clock edge (where the next phase rises and closes its switches) and some 0.4 ns after an edge. At the typical corner about one run in two stopped within 2 us. Every change of solver option moved the stops to other edges and other inputs, so single runs showed nothing, and the cause was found from batches of the eight DC inputs run to 1.2 or 1.96 us.

Each stop followed the same pattern: the solver had grown its step to about 1 ns while the gap delay's RC node ramped smoothly, the next step landed in the phase edge and was rejected, and every shorter step that followed failed as well, down to 2.5e-21 s. The stops did not depend on the co-simulated logic (they also came with the logic's mode outputs replayed from recorded sources), nor on the sparse solver (KLU and Sparse 1.3 both stopped), nor on the device models of the gap delay (ideal R and C stopped too). Tighter tolerances made them rarer but not absent (reltol 1e-4 stopped once in nine runs, at 60% more CPU time), and larger truncation tolerances made them more frequent.

The benches now place breakpoints from 0 to 13 ns after every clock edge, with four pulse sources on dummy resistors that touch no node of the IP, so the solver enters each edge with a short step. A first set of breakpoints (1 ns apart) removed the stops at the phase rise but left two of eight runs stopping 0.4 ns after an edge; with breakpoints every 0.25 ns in the first nanosecond those two ran through, and the eight typical inputs then ran to the first code with no stop (signoff sim of the adc bench at typical). gmin was returned to its default, because 10 pS on every junction made the stops more frequent.

Two adc runs at fast (-312 and -493 mV) still stopped, 2.4 ns after the rising clock edge at 1.843 us. A rerun of the -312 mV run that saved every node (run folder /work/runs/lead/dbg_fast) showed the lead delay's sense gate switching as the run stopped, with the step grown to 167 ps across its fast edge. At fast the lead delay ends 2.4 ns after the edge, between the breakpoints at 2 and 3 ns. Breakpoints every 0.25 ns over the first 4 ns let the run go through (dbgv_a, 188 s of analysis against about 171 s for the whole stopped run), as did a truncation tolerance of 3 in place of 7 (dbgv_c, 222 s), and 300 iterations a timepoint did not (dbgv_b). All eight fast inputs then ran to their first code, at most 1 LSB from the ideal code (signoff sim adc --corner fast -j 4, run folder /work/runs/lead/adc_fast_bp, schematic). The 0.25 ns spacing over 4 ns added 13% of timepoints, so only the stretch from 2 to 3 ns, where the lead delay ends, kept it, and the eight fast inputs ran again (adc_fast_bp2). The stretch from 12 to 13 ns was added later for the gap delay at slow (note on the header on the control logic).
