Model parameters from the block runs
====================================

The behavioural model takes its parameters from three short runs at the corner being judged, all on the bias block's current and the schematic netlist. The loop bench's amplifying configuration gives the loop gain, the loop crossover (the closed-loop time constant is its inverse) and, by .noise from 1 kHz to 10 GHz, the noise that the sampling pair holds of a residue. The residue bench's two conversions give the stage's effective 1/(A beta), its reference error and its nulled offset, after the settling that the crossover predicts over 62 ns is taken out. The sub-ADC thresholds are found by bisection to 2 mV. Capacitor mismatch comes from the PDK's cmim mismatch model (1% over 1 um2, 0.110% for a 125 fF unit), the comparator spread from the budget's 12 mV sigma, and the nulled offset spread from the budget's 0.25 mV taken as 3 sigma.

The first loop run had no noise figure because the deck selected the spectral-density plot (noise2) instead of the integrated one, which ngspice names after the plots before it. The deck now reads the integrated plot, which is current after the analysis, and any line beginning with "Error" fails the run.

The op-amp output itself carries 164 nV2 of differential noise at slow (schematic). Its density is 28 nV/sqrt(Hz) up to 10 MHz but still 5.8 nV/sqrt(Hz) at 1 GHz, far beyond the loop's 27.6 MHz crossover, because the Miller resistors reach the output through the Miller capacitors. The sampling pair's switches filter that tail, so the noise is now taken across the sampling pair's Cs (bottom plate less top plate, both sides), which gives 52 nV2 at slow and already contains the pair's own switch noise. The separate kT/C of each residue sample is therefore set to zero in the bench, and only the input sample's kT/C (2kT/C on 1 pF a side) is added.

The following table gives the model bench's runs (signoff sim on a scratch copy of the configuration with the model bench added, schematic).

.. list-table::
   :header-rows: 1

   * - Run folder
     - Corner
     - Noise taken at
     - sndr_db
     - CPU time
   * - m_slow, first
     - slow
     - op-amp output, and kT/C of 0.5 pF a side added twice
     - 57.94
     - 137 s (loop 7, thresholds 15, residue 114)
   * - m_slow, second
     - slow
     - across the sampling pair's Cs, input kT/C of 1 pF a side
     - 59.54
     - 143 s (loop 7, thresholds 17, residue 119)

   * - m_typical
     - typical
     - across the sampling pair's Cs, input kT/C of 1 pF a side
     - 59.09
     - 147 s (loop 10, thresholds 19, residue 118)
   * - m_fast
     - fast
     - across the sampling pair's Cs, input kT/C of 1 pF a side
     - 58.52
     - 144 s (loop 7, thresholds 18, residue 120)

At slow the second run read sinad_db 60.54 (referred to full scale), thd_db -74.0, sfdr_db 74.4, enob 9.76, dnl_max_lsb 0.33 and inl_max_lsb 0.38. Its parameters were an effective 1/(A beta) of -0.016% (the stage's gain sits slightly above 2 on the transient, although the loop gain alone is 61.3 dB), a reference error of -0.047%, a time constant of 5.78 ns, a nulled offset of 0.018 mV, thresholds of -4.9, +8.8 and +1.0 mV, and 23.8 nV2 of thermal noise at the input.

At typical the run read sinad_db 60.08, thd_db -75.6, enob 9.69, dnl_max_lsb 0.35 and inl_max_lsb 0.41, on an effective 1/(A beta) of -0.008%, a reference error of -0.152%, a time constant of 3.97 ns and 33.2 nV2 at the input, of which the sampled op-amp noise (74.8 nV2 a residue) is the largest part.

At fast the run read sinad_db 59.50, thd_db -86.7, enob 9.59, dnl_max_lsb 0.26 and inl_max_lsb 0.28, on an effective 1/(A beta) of +0.076%, a reference error of -0.265%, a loop gain of 55.4 dB and 56.3 nV2 at the input (139 nV2 a residue). The thermal noise at the input exceeds the budget's 30 nV2 at typical (33.2 nV2) and fast, so noise, not gain or settling, sets the SNDR at every corner. Note that the noise is an estimate from .noise, since ngspice has no periodic noise analysis.
