Output switch leakage in power-down
===================================

The eight output switches first added 0.24 uA to the sleep current at fast and 85 C, 30 nA each, of which the five kit cells of the control drew 24 nA. The control now uses one NOR gate with an inverted input in place of a NAND gate and an inverter, and the connect PMOS, which holds off VDD in power-down, has a 0.2 um channel. Each switch now draws 22 nA, about half of it in the delay cell, for which the kit offers no lower-leakage cell, and the eight add 0.17 uA to the sleep bench.
