Wake common mode read at fixed instants
=======================================

The wake bench read the output common mode at R1 at 1319.0 and 3819.5 ns, which fall in R1 only on the expected path. Had the sequencer started a cycle early or late, the figure would have come from another phase. The bench now finds R1 from the phase edges: the first fall of TRK after each release, then the next fall of P1e, where the common mode is read. A release with no such edge fails the measure, so the run fails. At typical, wake_common_mode reads 1.7 mV (signoff sim on the wake bench, schematic).
