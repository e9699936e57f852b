Planted fault in the Miller capacitors
======================================

The planted fault of the model draws both Miller capacitors 53 um on a side, twice the 26.5 um that gives 1.05 pF, so each holds 4.2 pF. It is applied to a copy of the project, and the model bench at slow must then read sndr_db below the specification's 54 dB. On the copy (run fault_slow in the run folder of the model work, schematic) the loop crossover fell from 27.6 to 8.6 MHz, the time constant rose from 5.8 to 18.5 ns, and the residue transient showed an effective 1/(A beta) of +2.9% and a reference error of -2.0%, where the single pole alone predicts 3.5% of settling error. The model read sndr_db 38.57, thd_db -40.8 and inl_max_lsb 13.2, so the fault is caught. The run took 179 s of CPU (loop 13, thresholds 22, residue 144).
