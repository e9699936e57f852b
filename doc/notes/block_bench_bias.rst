Block benches on the bias block's current
=========================================

The residue, loop and nulling benches fed the op-amp an ideal 10 uA, while the bias block gives 6.3 uA at slow and 15.5 uA at fast (startup bench). Each bench now takes IB from a bias block instance at its corner, and the residue and offset benches take VCMI from it as well. The loop bench places the bias blocks on the main supply, so the op-amp's own current is still read alone.

On that current the op-amp missed two rows (loop bench, schematic): GBW read 64.9 MHz at slow against 70 MHz, and the gain over the output swing read 63.0 dB at fast against 66 dB. The residue step read 0.228% at fast. Three changes were tried in turn, each run on the loop bench at the three corners.

1. Miller capacitors from 1.2 pF to 1.05 pF and the second-stage PMOS (m7) from 0.75 um to 1 um long. GBW at slow rose to 74.1 MHz, and the swing gain at fast to 64.0 dB. The swing point at slow did not converge.
2. m7 at 1.25 um and the cascode bias resistor from 40 to 34 kohm, so the cascodes keep their saturation down to 0.35 V out at fast. The swing gain at fast reached 66.4 dB. The swing point at slow again did not converge.
3. The loop bench now reaches each end of the swing by a DC sweep out from the middle, so each point starts from the one before. The Efixna fixture mirrors Vfixpa for this. With the design of step 2, the swing gain reads 73.3 dB at slow, 72.6 dB at typical and 66.4 dB at fast.

The design of step 2 then failed elsewhere. Its second-stage PMOS has 2.8 times the gate area, which sits on CMC and dilutes each refresh of the switched-capacitor CMFB. The replica preset no longer brought the output common mode close enough by the first residue step, which read 0.49 V at typical and 0.47 V at slow against 0.6 V in the residue bench's first conversion. At the crossings its output fell below the 0.35 V swing, and the first step's error reached 0.37% at slow and 85 C.

The second-stage PMOS is therefore back at 0.75 um. The 1.05 pF Miller capacitors and the 34 kohm cascode resistor are kept. In the loop bench this gives GBW 73.9, 100.2 and 131.6 MHz and differential phase margins of 71.0, 75.9 and 73.9 deg at slow, typical and fast. The swing gain is 71.0 dB at slow and 70.3 dB at typical, and 64.6 dB at fast, which misses opamp_gain's 66 dB. That row stays open after these three attempts. In the residue bench the step error is 0.043% at slow, 0.053% at typical and 0.140% at fast, and the first conversion's output common mode is 0.566 to 0.594 V. These figures come from the schematic, with signoff sim on the residue and loop benches at each corner.
