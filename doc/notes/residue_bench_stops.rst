Residue bench stopped at digit changes
======================================

With the bias block in the residue bench, the run at typical stopped with 'timestep too small' at 1.516 us, inside the 1 ns ramp of the H source 4.3 ns before a phase edge. The same deck with the ideal bias completed. A copy with the tolerances loosened to 1e-3 and gmin at its default stopped at the next digit change, 1.599 us, on node vocm. The stops came from the solver's long steps running into a digit edge, which is the same mechanism as in the whole-IP runs (note 'Whole-IP runs stopped a few nanoseconds after clock edges').

Both the residue and the offset bench now use the whole-IP options (reltol 5e-4 and gmin at its default). They also place the edge_breakpoints subcircuit at every phase edge and 5 ns before it, where the digits change. Each measure in these changes alone let the typical run finish (0.100% and 0.106%). Both are kept, and every run since has finished at every corner.
