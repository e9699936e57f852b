Digit error of the schematic residue stage
==========================================

Without its estimated wire loads the schematic residue stage reads 0.240% on the row residue_gain at typical, against 0.053% with them. Steps 2 to 4 err by about +0.8 mV in the conversion with digit +1 and by about -0.8 mV in the one with digit -1. Step 1, whose digit is zero, errs by less than 0.1 mV. The cause is a race at the end of every amplifying phase. The Cs output switches of the sampling pair start to open while the summing switches of the amplifying pair are still closed, and the kick of their turn-off is left on the op-amp inputs. A delay cell in the sampling enable removes the error.

Every figure below is schematic and at typical, from ``signoff sim CONFIG residue --corner typical -j 1 --out /work/runs/wireload/NAME``, run from the project root. CONFIG is a copy of the project configuration whose residue stage cell points at edited copies of the five circuit files. Runs whose folder starts with p\_, and the fix runs, use a copy of the residue bench that only adds ``.save`` and ``wrdata`` of inner nodes. It reads the same as the bench (0.2401% in p_base against 0.2401% in r_base).

The bench's breakpoint subcircuit changed in the working tree twice during this work, so the runs carry five, six or eight breakpoint sources. The circuit without loads, with every load, the proposed fix and the fix with every load were therefore rerun with the committed subcircuit pinned (q_base, q_all, q_fix_sd3, q_fix_sd3_all). They read 0.240, 0.053, 0.047 and 0.045%, and no step moved by more than 0.001% against the earlier runs. Step gain errors are taken as the bench takes them, from the two conversions, and the offset is the part of the error common to both.

1 Wire loads put back
---------------------

The loads removed from the schematic were put back group by group, then one at a time in the output switch, which holds the largest part. The following table gives the results.

.. list-table::
   :header-rows: 1

   * - Loads put back
     - residue_gain (%)
     - Step gain errors (%)
     - Offsets (mV)
     - Run folder
   * - None
     - 0.240
     - +0.008, +0.154, +0.202, +0.240
     - +0.06, +0.06, -0.03, +0.00
     - r_base
   * - All
     - 0.053
     - -0.036, +0.013, +0.034, +0.053
     - -0.00, +0.03, -0.01, +0.01
     - r_all
   * - Capacitor pair (plates, TG)
     - 0.182
     - -0.036, +0.117, +0.147, +0.182
     - -0.00, +0.05, -0.02, +0.00
     - r_cp
   * - Stage (INP, INN, OUTP, OUTN)
     - 0.211
     - +0.008, +0.133, +0.178, +0.211
     - +0.06, +0.05, -0.03, +0.00
     - r_rs
   * - Output switch, all three
     - 0.090
     - +0.007, +0.037, +0.073, +0.090
     - +0.06, +0.04, -0.02, +0.01
     - r_os
   * - Output switch, boost plate 12 fF
     - 0.149
     - +0.008, +0.084, +0.127, +0.149
     - +0.06, +0.05, -0.03, +0.01
     - r_os_plate
   * - Output switch, boost wire 6 fF
     - 0.190
     - +0.008, +0.116, +0.162, +0.190
     - +0.06, +0.05, -0.03, +0.01
     - r_os_wire
   * - Output switch, well 5 fF
     - 0.193
     - +0.008, +0.117, +0.159, +0.193
     - +0.06, +0.05, -0.03, +0.01
     - r_os_well
   * - Output switch, all three, Cs switches only
     - 0.103
     - +0.008, +0.048, +0.084, +0.103
     - +0.06, +0.05, -0.02, +0.01
     - r_os_cs
   * - Output switch, all three, Cf switches only
     - 0.213
     - +0.007, +0.132, +0.180, +0.213
     - +0.06, +0.05, -0.03, +0.00
     - r_os_cf

No single node carries the error. Every group shrinks it, and each femtofarad added to the boost network of every output switch takes about 0.03 mV off step 2, most of it through the Cs switches. The loads set the size of a kick and the timing of a race, as section 2 shows. Only the capacitor-pair group moves step 1 (to -0.036%).

2 Mechanism
-----------

The figures here are from p_base, at the change from step 1 to step 2 of the conversion with digit +1. Pair A amplifies step 1 in P1 while pair B samples the output. Pair B's top-plate switches are open by 591.0 ns, and its sampled charge is then held. Plate charges are computed from the plate voltages with 125 fF units.

1. P1 falls through half the supply at 592.72 ns. The Cs output switches of pair B start to open 0.20 ns later, when the lower plate of their boost capacitor is pulled from OUT to VSS. The summing switches of pair A (xtsp, xtsn on amp) fall through 0.6 V only 0.26 ns after P1, so they still conduct while pair B's switches open.
2. The turn-off draws charge from both outputs, and more from the higher one. OUTP falls by 60 mV from 0.821 V and OUTN by 35 mV from 0.342 V at 593.0 ns.
3. The kick reaches the summing nodes through pair A's Cf and its half-open summing switches. INP-INN rises from +0.15 mV to +4.3 mV while those switches open, and holds +4.0 mV through the 12 ns in which no pair closes the loop.
4. When pair B's summing switches close, the charge on the op-amp input capacitance joins pair B's top plates. The difference of the charges held by pair B's P and N capacitor arrays moves by -0.51 fC between its sample and the end of the step, which is 1.0 mV of differential residue on the 500 fF Cf.

In the conversion with digit -1 the output levels are exchanged (OUTP falls 36 mV from 0.364 V, OUTN 60 mV from 0.843 V) and INP-INN holds -3.7 mV, so the error changes sign with the residue. The bench gives each conversion residues of one sign and digits of the same sign, so the error follows the digit and the bench reads it as gain. Before step 1 both pairs track, so no summing switch is closed and no Cs output switch opens, and step 1 has no such error. With the output-switch loads put back (p_os) the summing nodes hold +1.95 mV and pair B's charge moves by -0.24 fC. The old 0.053% with every load also held part of this error. In q_all the summing nodes still hold +1.38 mV and pair B's charge moves by -0.18 fC, and the fix moves steps 2 to 4 of that circuit from +0.013, +0.034 and +0.053% to -0.045, -0.035 and -0.020%.

3 Fix
-----

The Cs output switches must open only after the other pair's summing switches. The fix tried on the copies puts a delay cell between PS and the sampling enable in the capacitor pair.

.. code-block:: spice

   xpsd   psd   PS          VDD VSS sg13g2_dlygate4sd3_1
   xsampb sampb psd  trkb   VDD VSS sg13g2_nand2_2

The top plates are already isolated at the fall of the early phase, and the same pair's references close 12 ns after PS falls, so the Cs bottom plates can stay on the output that much longer. The delay also holds back the Cs switches at the start of sampling. They close 0.25 ns after the amplifying pair's summing switches without it and 0.63 ns after them with it (q_base, q_fix_sd3), so the loop is closed in both cases. The trkb path is not delayed, so the order at the start and end of tracking is unchanged.

The attempts are compared in the following table. The times are taken from the fall of P1 at 592.72 ns in the conversion with digit +1. The summing switch time is that of amp through 0.6 V, and the kick starts when the boost capacitor's lower plate falls 50 mV below OUTP.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Summing switches open (ns)
     - Kick starts (ns)
     - INP-INN held (mV)
     - Charge moved (fC)
     - residue_gain (%)
     - Step gain errors (%)
     - Offsets (mV)
     - Run folder
   * - Without wire loads
     - +0.26
     - +0.20
     - +4.04
     - -0.51
     - 0.240
     - +0.008, +0.153, +0.202, +0.240
     - +0.06, +0.06, -0.03, +0.00
     - p_base
   * - amp as and3 of PA, pad and trkb
     - +0.13
     - +0.21
     - +0.42
     - -0.05
     - 0.041
     - +0.005, -0.041, -0.024, -0.007
     - +0.06, +0.01, -0.01, -0.00
     - r_fix_and3
   * - PS delayed by dlygate4sd1
     - +0.26
     - +0.35
     - +0.30
     - -0.03
     - 0.047
     - +0.008, -0.047, -0.032, -0.021
     - +0.06, +0.01, +0.00, +0.00
     - r_fix_delay
   * - Both of the above
     - +0.13
     - +0.36
     - +0.39
     - -0.04
     - 0.041
     - +0.005, -0.041, -0.022, -0.008
     - +0.06, +0.01, -0.01, -0.00
     - r_fix_both
   * - PS delayed by dlygate4sd3 (proposed)
     - +0.26
     - +0.58
     - +0.30
     - -0.03
     - 0.047
     - +0.008, -0.047, -0.033, -0.022
     - +0.06, +0.01, -0.00, +0.00
     - r_fix_sd3
   * - Proposed, every wire load put back
     - +0.26
     - +0.58
     - +0.36
     - -0.04
     - 0.045
     - -0.036, -0.045, -0.035, -0.020
     - +0.00, +0.01, -0.00, +0.00
     - q_fix_sd3_all
   * - and3, every wire load put back
     -
     -
     -
     -
     - 0.042
     - -0.036, -0.042, -0.025, -0.012
     - -0.00, +0.00, -0.01, -0.00
     - r_fix_and3_all

The and3 run with every wire load used the bench itself, which saves no inner nodes. Every fix leaves steps 2 to 4 with the small negative error of the op-amp's finite gain. The dlygate4sd3 is proposed because it gives the widest margin, 0.32 ns at typical against 0.08 to 0.10 ns for the and3 gate or the dlygate4sd1 alone. The and3 gate needs no new cell but keeps the thinnest margin.

In the drawn stage the fix adds one sg13g2_dlygate4sd3_1 (4.32 x 3.78 um) to the logic of each capacitor pair, two in all. PS is routed to its input, and its output psd replaces PS on the first input of xsampb. The drawn stage's list of capacitor-pair cells gains xpsd, and the pins of xsampb change to sampb psd trkb.

4 Fix in the design
------------------

The delay cell (sg13g2_dlygate4sd3_1) is placed in the sampling enable of both capacitor pairs in the schematic. The residue bench then reads the following on the schematic, each from signoff sim signoff/ronta.toml residue --corner CORNER -j 1 with the run folder /work/runs/lead/res_fix_CORNER.

.. list-table::
   :header-rows: 1

   * - Corner
     - residue_gain (%)
   * - fast
     - 0.130
   * - typical
     - 0.047
   * - slow
     - 0.020

The drawn stage gains the same cell, and its extraction is simulated by the residue stage's own sign-off.

5 Not run
---------

The extraction was not probed before the fix, so it is not known whether its loads hid the race or only shrank the kick. The other benches that use the stage (nulling, loop, offset, adc and the model's block runs) run with the fix in the next CI run and were not run on their own.
