Model code against the whole IP
===============================

The agreement bench converts one DC input on the whole IP, with the adc bench's deck through the netlist and the first conversion after release read at DVALID, and converts the same input in the model without noise or mismatch, since the transistor run has neither. The model's parameters come from the loop run and a threshold bisection to 2 mV at the same corner. The residue transient is left out to keep each of the eight inputs short, so the model's gain error is the loop gain's 1/(A beta) and its reference error and offset are zero.

The following table gives the runs so far (signoff sim on a scratch copy of the configuration with the agreement bench added, schematic).

.. list-table::
   :header-rows: 1

   * - Run folder
     - Input
     - Transistor code
     - Model code
     - Difference
     - CPU time
   * - a_typ_187
     - +187 mV, typical
     - 703
     - 703
     - 0 LSB
     - 285 s (adc 258, loop 7, thresholds 20)
   * - a_typ_m12
     - -12 mV, typical
     - 499
     - 499
     - 0 LSB
     - 243 s (adc 218, loop 7, thresholds 18)
   * - a_typ_m493
     - -493 mV, typical
     - 6
     - 7
     - 1 LSB
     - 229 s (adc 206, loop 6, thresholds 17)

The other five inputs (-312, -131, +7, +372 and +488 mV) have not been run.
