Residue steps judged against the wrong reference
================================================

The residue bench took the gain error of steps 2 to 4 as the error difference over twice the difference of their inputs, about 1.9 V. The ideal outputs differ by only about 0.9 V, so a gain error in those steps read at about half its size. Each step is now judged against its own ideal residue, 2 Vin - D Vref. The difference of the two conversions' errors is divided by the difference of their ideal residues, so the offset drops out. Steps 2 to 4 run with D = +1 in one conversion and D = -1 in the other, at outputs of 0.34 to 0.48 V differential.

The bench also read the sampled input at a fixed instant 1.5 ns after the top plates opened. By then the top-plate charge kick was still settling through the 5 kohm source, and 0.5 mV of that kick entered step 1 as gain error. The input is now read at the fall of TGA, where the top plates open. The bench prints each step's error (step1_gain_pct to step4_gain_pct). The second conversion now starts one cycle earlier, which cuts the run from 2.02 to 1.69 us.

With the op-amp re-centred on the bias block's current (note 'Block benches on the bias block's current'), residue_gain reads 0.035% at slow, 0.061% at typical and 0.129% at fast on the schematic. At fast, step 1 is the largest at 0.13%, against 0.09% for step 2.
