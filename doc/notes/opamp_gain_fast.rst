Op-amp swing gain at fast
=========================

At fast the op-amp's gain over the output swing read 64.6 dB against the 66 dB of opamp_gain, while slow and typical read 71.0 and 70.3 dB. The small-signal gain at the middle of the swing is only 66.4 dB at this corner, so most of the shortfall is there, and 1.8 dB more is lost towards the ends. Candidate C below reads 66.3 dB at fast. Every figure in this note is from the schematic.

1. Cause
--------

Operating points were read along both DC sweeps of the loop bench at fast. At the middle of the swing the first stage gains 22.5 and the second stage 91. The first stage is held down by the input pair's own conductance (25 uS per side at 0.29 V VSD) and by its cascodes mc1p and mc1n. These sit at 0.13 V of VDS against a saturation voltage of 0.20 V and add 11.4 uS. In the second stage the PMOS m7 gives 11.8 uS of the 16.4 uS at each output.

The loss over the swing comes from the output at 0.35 V. There the cascode mc2 has 0.11 V of VDS and its gds rises from 0.11 mS to 0.88 mS, because m6 and mc2 would need about 0.43 V together at fast and only 0.35 V is there. A lower cascode bias only moves the shortage from mc2 to m6, so the cascode resistor cannot recover it alone. The output at 0.85 V leaves 0.47 V across m7, which stays saturated, but its gds grows from 11.8 to 19.2 uS.

The following table gives the baseline operating points at fast, at the middle of the swing and at its end (0.35 V out for m6 and mc2, 0.85 V out for m7).

======  =======  =======  =======  ========
Device  VDS mid  gds mid  VDS end  gds end
======  =======  =======  =======  ========
m6      0.27 V   88 uS    0.24 V   114 uS
mc2     0.33 V   108 uS   0.11 V   878 uS
m7      0.72 V   11.8 uS  0.47 V   19.2 uS
mc1     0.13 V   259 uS   0.13 V   259 uS
m1      0.29 V   25 uS    0.29 V   25 uS
======  =======  =======  =======  ========

2. Candidates
-------------

Each candidate was a copy of the op-amp netlist, and its runs are r01 to r16 in the run folder opamp4. The loop bench includes the op-amp netlist by its path, not through the residue_stage cell, so the loop bench was run from a copy whose include names the candidate. The residue bench took the candidate through the residue_stage cell of a scratch configuration. The fast loop runs of the candidates used a copy of the loop bench that also prints operating points. Its figures are the same as the plain bench's, since r01 repeats the baseline's recorded figures and r08 and r14 agree for candidate C. Runs r02 and r03 simulated the baseline op-amp, because the loop bench's include still named it, and are void.

- A: fewer, longer second-stage devices. m6, mc2 and m7 went from 18 to 14 fingers, and m7 and its replica from 0.75 um to 1 um. This keeps the gate area on CMC within 4% of the baseline, so the CMFB refresh is not diluted. The swing gain at fast rose to 65.7 dB and the middle gain to 67.8 dB, and the differential phase margin fell from 73.9 to 67.6 deg. A milder step (A16) with 16 fingers and m7 at 0.85 um gave 65.1 dB.
- B: candidate A with the first-stage cascodes and their replica on a tap of the cascode resistor. Xrc is split into 8 and 26 kOhm, and mc1p, mc1n and mc1r take the tap vcas1. At fast mc1 then has 0.18 V of VDS and its gds falls from 259 to 95 uS, while m6 keeps its 0.27 V. The swing gain read 65.85 dB at fast and 71.0 dB at slow, where the phase margin was 66.4 deg.
- C: candidate B with the first-stage loads (mdp, mxp, mdn, mxn), m6 and their replicas mdr and m6r at 1.25 um long and 2.25 um a finger. The loads' level o1 falls by 9 mV, so the input pair has more VSD, and m6's gds falls by 7%. The swing gain reads 66.3 dB at fast, 71.1 dB at typical and 71.5 dB at slow. The differential phase margin falls to 63.1 deg at fast and 63.6 deg at slow, because the gate area on o1 grows.

The following table gives the loop bench figures at fast for each candidate, and at the other corners for B and C. The phase margins are in degrees.

=========  ========  ==========  =========  =========  ===========  ========  ======
Candidate  Corner    Swing gain  Mid gain   GBW        Diff. PM     CM PM     Run
=========  ========  ==========  =========  =========  ===========  ========  ======
Baseline   fast      64.58 dB    66.40 dB   131.6 MHz  73.9         113.9     r01
A          fast      65.70 dB    67.78 dB   131.1 MHz  67.6         107.8     r04
A16        fast      65.09 dB    67.02 dB   131.4 MHz  71.0         111.0     r05
B          fast      65.85 dB    68.02 dB   131.3 MHz  68.4         107.9     r06
B          slow      70.99 dB    72.05 dB   73.6 MHz   66.4         102.2     r07
C          fast      66.26 dB    68.38 dB   131.4 MHz  63.1         108.4     r08
C          slow      71.52 dB    72.59 dB   73.8 MHz   63.6         102.6     r09
C          typical   71.13 dB    71.88 dB   100.0 MHz  65.7         108.2     r10
=========  ========  ==========  =========  =========  ===========  ========  ======

With candidate C the nulling phase margin is 78.5, 78.9 and 74.1 deg at fast, typical and slow, the input capacitance 115.0 fF at fast, and the supply current 332 uA at typical. The loop bench's output common-mode error, which shows how closely CMREF gives the CMC that the outputs need, grows from 0.1 mV to 1.4 mV at fast (0.9 mV at typical, 0.1 mV at slow).

The residue bench was run with candidate C at each corner. The following table gives the step error and the output common mode of the first step in both conversions.

========  ============  ======  ===============  ====
Corner    residue_gain  Step 1  First-step CM    Run
========  ============  ======  ===============  ====
fast      0.108%        0.059%  0.592 / 0.605 V  r11
typical   0.038%        0.015%  0.579 / 0.602 V  r12
slow      0.024%        0.024%  0.566 / 0.599 V  r13
========  ============  ======  ===============  ====

Against the baseline's 0.140%, 0.053% and 0.043% and a first conversion at 0.566 to 0.594 V, the step error falls at every corner and the common mode does not move.

With candidate C the nulling bench reads a residual offset of 0.004 mV at fast (r16). The wake bench at slow reads a first-residue common-mode error of 9.5 mV against 20 mV and DVALID 1.92 us after release (r15).

3. Outcome
----------

The third candidate was put into the schematic and run on the benches that the candidate runs had left out (signoff sim signoff/ronta.toml loop nulling residue --corner typical,slow,fast -j 3, run folder /work/runs/lead/blocks_c4, and signoff sim signoff/ronta.toml offset --corner typical --samples 8 -j 3, run folder /work/runs/lead/offset8_c4, schematic). opamp_gain then read 66.26 dB at fast and residue_gain 0.108% at fast, but the input offset over the eight CI samples spanned -1.235 to +0.799 mV against 0.977 mV, because the longer first-stage loads spread it, where the present design gives -0.616 to +0.797 mV. The op-amp and CMFB supply current read 512.7 uA at fast in that run, but its row is judged at typical only, where the candidate drew 332 uA against 400 uA, so it was no reason to reject it. The stage drawn with the candidate (fifth attempt in the note on the residue gain of the drawn stage) still missed residue_gain on its extraction at fast (0.211%) and, in step 2, at slow (0.247%). The candidate was therefore taken out, the op-amp is back at the sizes of the third attempt, and opamp_gain stays open with 64.6 dB at fast after four attempts. A fifth would have to keep the first-stage loads' mismatch while it gains the 1.7 dB, which was not tried.
