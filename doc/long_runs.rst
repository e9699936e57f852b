.. ==============================================================================
.. long_runs.rst  Results of the runs kept outside CI
.. ==============================================================================

Ronta runs outside CI
=====================

1 Over-range
------------

Inputs beyond full scale must clip without wrapping. ``make over-range`` converts -600 and +600 mV at typical on the schematic (adc bench, first conversion after release). This run predates the VCMI reference of the bias block and was not repeated with it. The following table gives the codes it printed.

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

``make offset-seeds`` runs the offset bench at typical with every device's mismatch drawn, 30 samples, on the schematic with the VCMI reference of the bias block (run folder /work/runs/lead/offset30_a2_out, a copy of build/offset_seeds). All 30 samples ran to the end. Their input offsets lie between -0.670 and +0.751 mV, with a mean of +0.118 mV and a sigma of 0.356 mV, so mean and 3 sigma span -0.949 to +1.186 mV as signoff judged them, against 1 LSB (0.977 mV). The row input_offset therefore misses at 30 samples. The first 8 samples, which CI runs, span -0.810 to +0.945 mV (clean-clone CI run of commit a7d48cc). At the bench's reltol of 5e-4 each sample's offset is good to about 0.1 mV (note 'Offset bench stopped over mismatch').

3 Second seed set of the thresholds
-----------------------------------

``make threshold-seeds`` runs the sub_adc bench at typical with 30 samples of a second seed set (--seed 2), on the schematic. This run predates the VCMI reference of the bias block, which the sub-ADC does not use, and was not repeated. The following table gives mean and 3 sigma as signoff judged them, against +-80 mV.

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
