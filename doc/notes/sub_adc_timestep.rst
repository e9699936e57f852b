Sub-ADC samples stopped with timestep too small
===============================================

One to four of 30 mismatch samples stopped at the strobe source's falling edge. The 50 ohm source into a bare cell input gave a time constant of about 0.15 ps. The benches put 20 fF of wiring on each driver input and small wire loads on the pins, after which 30 of 30 samples ran.

Later, sample 23 of 30 stopped with timestep too small at 207.1 ns, inside the third strobe rise, with trouble at node vrefp. A 0.5 ns step had landed in the 1 ns rise and every shorter one failed. Breakpoints every 0.25 ns over each strobe rise (pulse sources on dummy resistors) removed the stop, and a maximum step of 0.25 ns did as well at 12% more CPU time. With the breakpoints the sample gives the same three threshold errors as the stopped run had printed, and all 30 samples run (signoff sim signoff/ronta.toml sub_adc --corner typical --samples 30 -j 2, schematic): mean and 3 sigma -27.2 to +20.5 mV for the upper threshold, -20.9 to +23.8 mV for the lower and -27.5 to +23.4 mV for the sign threshold.
