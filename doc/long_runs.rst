.. ==============================================================================
.. long_runs.rst  Results of the runs kept outside CI
.. ==============================================================================

Ronta runs outside CI
=====================

1 Over-range
------------

Inputs beyond full scale must clip without wrapping. ``make over-range`` converts -600 and +600 mV at typical on the schematic (adc bench, first conversion after release). The following table gives the codes it printed.

.. list-table::
   :header-rows: 1

   * - Input
     - Code
     - Ideal code
   * - -600 mV
     - 0
     - 0
   * - +600 mV
     - 1023
     - 1023

2 Input offset over 30 seeds
----------------------------

``make offset-seeds`` runs the offset bench at typical with every device's mismatch drawn, 30 samples, on the schematic. Samples 4, 19 and 21 stopped with 'timestep too small' at a phase edge, so signoff gave the row no figure. The 27 samples that ran printed input offsets from -0.497 to +0.481 mV. Their mean is -0.048 mV and their sigma 0.267 mV, computed from the printed values, so mean and 3 sigma span -0.85 to +0.75 mV against 1 LSB (0.977 mV). CI runs the first 8 samples, of which sample 4 stops, so the row input_offset stands in signoff/pending.

3 Second seed set of the thresholds
-----------------------------------

``make threshold-seeds`` runs the sub_adc bench at typical with 30 samples of a second seed set (--seed 2), on the schematic. The following table gives mean and 3 sigma as signoff judged them, against +-80 mV.

.. list-table::
   :header-rows: 1

   * - Threshold
     - Mean and 3 sigma
   * - upper, +125 mV
     - -26.7 to +22.2 mV
   * - lower, -125 mV
     - -18.1 to +24.8 mV
   * - sign, 0 mV
     - -23.1 to +23.1 mV

4 Crossings
-----------

``make crossings`` runs each block's shortest bench at the crossings of the specification's ranges. Its tables are in the document Ronta block benches at the crossings, and the misses are listed in signoff/pending.
