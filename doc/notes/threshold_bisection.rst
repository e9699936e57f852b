Thresholds found on a coarse grid
=================================

The sub_adc bench found each threshold on one slow ramp with repeated strobes. Its steps were 6 mV near the thresholds and up to 18 mV farther out, so the 30 mismatch samples took only five values. Each threshold is now found by bisection. Every decision is a fresh short run with the input held by alter, read 20 ns after the strobe, and nine halvings of a 250 mV bracket resolve it to 0.5 mV. A threshold outside its bracket ends at an edge 125 mV or more from its target, so it fails its row. The taps and the supply power are read over three strobes at zero input.

The comparators' inputs sit at 0.6 V with the least overdrive at slow, 1.08 V and -40 C, so rows threshold_high_slow and threshold_low_slow run the bench there without mismatch. On the schematic, typical reads -1.7 and +2.2 mV and slow reads -4.2 and +8.5 mV for the upper and lower thresholds. The bisection costs 21 s of CPU a sample at typical.
