Residue step at 1.08 V and 85 C
===============================

The row residue_gain (residue bench, at most 0.2% on the extracted stage at every corner) was missed at 1.08 V and 85 C: 0.396% with tt transistors, 0.322% with ss and 0.555% with ff, while the three named corners read 0.156, 0.152 and 0.241%. The crossings had been run on the schematic only, which reads about 0.1% less, and never with tt transistors. Every figure in this note is from signoff sim of the residue bench on the extraction of the fourth drawing (crossings/residue_stage.toml, which includes the stage's configuration with its layout key), unless it is marked as a loop bench figure, which is from the schematic. Run folders are under /work/runs/lead.

1 Cause
-------

VCMI was the replica's headroom limit less a margin that grew with the bias current, so it followed VDD one for one and fell further when hot: 0.144 V at tt, 1.08 V, 85 C against 0.249 V at typical (startup bench, st_x0). The input pair's VSD is VCMI plus its VSG less the first-stage load level, so a low VCMI takes the pair towards triode. The loop bench at tt, 1.08 V, 85 C with VCMI set to 0.14, 0.20, 0.25 and 0.30 V gave a swing gain of 57.9, 62.4, 64.6 and 66.0 dB (loop_vcmi), and the gain went on rising up to 0.40 V at every corner tried (lv_*). With VCMI forced through 100 ohm the residue bench read 0.219% and 0.212% at tt, 1.08 V, 85 C for 0.30 and 0.33 V, 0.198% and 0.193% with ss, 0.268% and 0.259% with ff, and 0.208% and 0.196% at fast for 0.30 and 0.35 V (force/run1, force/run2).

The replica could not show that headroom. Its input device was 1 um wide at one 5 uA unit, four times the op-amp's input density (36 um over eight fingers at about 44 uA), so its VSG was higher than the op-amp's. Once the margin resistor was taken out of its path, its limit read 0.287 V at tt, 1.08 V, 85 C (vcmi/r1), below the VCMI that the loop bench showed the op-amp using.

2 Change
--------

The replica's input device is one op-amp input finger (4.5 um by 0.35 um at one unit, 1.1 uA/um), and its limit is now 0.41 to 0.44 V at 1.08 V and 85 C and 0.436 V at slow (vcmi2/r1). VCMI comes from a reference of its own: a fraction of an NMOS VGS, which falls with temperature, plus one bias unit through a resistor divider, which adds the beta multiplier's PTAT drop times a resistor ratio. It no longer follows VDD. The loop and nulling benches take VCMI from the bias block at the corner being judged instead of a fixed 0.25 V. The replica chain, which the margin resistor no longer ties to a pulled-down node, gets its own power-down pull-down: without it the chain floated in power-down, and the residue bench with the planted DAC fault found no operating point at slow. With the pull-down, that faulty bench stopped at fast with timestep too small where the fault shorts the references (1.355 us); the residue bench now allows 500 Newton iterations a timepoint instead of 100, which runs it through (11.7% at fast, 34.2% at typical, 48.2% at slow, run folders fstop/itl and faultcopy_out) and leaves the extracted figures of the stage unchanged to the last digit (res_itl).

With VCMI at 0.32 V at typical instead of 0.25 V, the input offset of the eight CI samples moved from -0.616 to +0.797 mV to -0.810 to +0.945 mV (whole-IP sign-off of attempt 2), and that of the 30 samples of make offset-seeds from -1.044 to +0.974 mV to -0.949 to +1.186 mV (run folder offset30_a2_out); the row is judged on the eight and the 30 stay listed in signoff/pending. The op-amp's swing gain at fast rose from 64.6 to 67.3 dB on the loop bench, so opamp_gain is met at every corner.

3 Attempts
----------

The three attempts change only the bias block, which is not part of the drawn stage. The following table gives residue_gain for each attempt at the three named corners and the crossings of 1.08 V and 85 C, with VCMI from the startup bench.

.. list-table::
   :header-rows: 1

   * - Case
     - Before
     - Attempt 1
     - Attempt 2 (kept)
     - Attempt 3
   * - VCMI at slow / typical / fast
     - 0.259 / 0.249 / 0.238 V
     - 0.266 / 0.285 / 0.308 V
     - 0.274 / 0.319 / 0.374 V
     - 0.276 / 0.346 / 0.427 V
   * - VCMI at 1.08 V, 85 C, tt / ss / ff
     - 0.144 / 0.151 / 0.141 V
     - 0.296 / 0.302 / 0.290 V
     - 0.343 / 0.340 / 0.347 V
     - 0.381 / 0.370 / 0.393 V
   * - tt, 1.08 V, 85 C
     - 0.396%
     - 0.214%
     - 0.206%
     - 0.201%
   * - ss, 1.08 V, 85 C, wcs
     - 0.322%
     - 0.191%
     - 0.191%
     - 0.191%
   * - ff, 1.08 V, 85 C, bcs
     - 0.555%
     - 0.274%
     - 0.259%
     - 0.251%
   * - fast
     - 0.241%
     - 0.210%
     - 0.200%
     - 0.196%
   * - typical
     - 0.156%
     - 0.152%
     - 0.149%
     - operating point not found
   * - slow
     - 0.152%
     - 0.153%
     - 0.155%
     - 0.155%
   * - Run folders
     - res_x0, st_x0, st_*
     - res_a1, vcmi/r2
     - res_a2, vcmi2/r1
     - res_a3, vcmi3/r1

- Attempt 1: divider fraction 0.54 of VGS and 1.52 times the PTAT drop (one unit into 39.8 and 46.3 kOhm). ss at 1.08 V and 85 C met the row; tt and ff did not.
- Attempt 2: fraction 0.38 and 2.7 times the PTAT drop (99.8 and 61.1 kOhm). fast now meets the row at 0.1996%, and the other crossings of the ranges read at most 0.184% (ff, 1.08 V, -40 C). tt and ff at 1.08 V and 85 C still miss it.
- Attempt 3: fraction 0.27 and 3.5 times the PTAT drop (two units into 94.0 and 34.0 kOhm). tt at 1.08 V and 85 C came within 0.0012% of the row and ff gained 0.008%, but the headroom below the replica's limit fell to 43 mV, and the extracted residue bench at typical found no operating point, so attempt 2 was kept.

4 What is left
--------------

In every attempt the first step, the only one that amplifies a sample of the input, carries the error. With attempt 2 at tt, 1.08 V, 85 C the four steps read 0.206, 0.089, 0.137 and 0.109%, while the schematic reads less on the first step than on the second at every corner (0.020 against 0.036% at typical, signoff run of the whole IP with attempt 2). The residue bench of attempt 2 at tt, 1.08 V, 85 C was rerun on copies of its extracted netlist with groups of capacitors removed (run folder probe, steps 1 to 4 in %):

.. list-table::
   :header-rows: 1

   * - Capacitors removed
     - Step 1
     - Step 2
     - Step 3
     - Step 4
   * - none
     - 0.206
     - 0.089
     - 0.137
     - 0.109
   * - every one between two signal nets
     - 0.157
     - 0.066
     - 0.067
     - 0.058
   * - every one to VSS or VDD
     - 0.181
     - 0.103
     - 0.119
     - 0.090
   * - every one
     - 0.065
     - 0.068
     - 0.060
     - 0.042
   * - those on the hold nodes of the nulling pair
     - 0.173
     - 0.059
     - 0.107
     - 0.081
   * - those between a top plate and any net other than its own bottom plates
     - 0.207
     - 0.075
     - 0.089
     - 0.093

The first step's excess goes only when every extracted capacitor is gone, so no single coupling carries it. Its output is flat from 50 ns into the window (0.4775 V at 570, 580 and 590.5 ns), so the excess is static and not settling. The couplings into the hold nodes cost about 0.03% on every step. The excess has not been traced further, and ff at 1.08 V and 85 C (0.259%) and tt at 1.08 V and 85 C (0.206%) stay missed, listed in signoff/pending.
