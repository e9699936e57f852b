Residue gain of the drawn stage
===============================

The row residue_gain (residue bench, at most 0.2% at every corner) was missed by the first extraction of the drawn residue stage. Two redrawn floorplans bring typical and slow within the row. Fast still misses it, by a margin that the wiring no longer explains. Every figure of attempts 1 to 3 is from signoff sim on a copy of the stage's configuration whose layout key points at the GDS of that attempt, with -j 1, in run folders under /work/runs/layout. Attempts 4 and 5 were run with signoff run on such a copy, in run folders under /work/runs/layout4 and /work/runs/layout5. Figures are extracted unless marked as schematic.

1 Results
---------

The following table gives the row's figure, the largest step gain error of the four steps, for each drawing.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Fast (%)
     - Typical (%)
     - Slow (%)
     - Run folders
   * - Schematic, without wire loads
     - 0.341
     - 0.240
     - 0.099
     - x_schem_fast, x_schem_typical, x_schem_slow
   * - Attempt 1, 1059.8 x 190.8 um
     - 0.591
     - 0.529
     - 0.528
     - x_a1_none_fast (fast only; typical and slow as recorded for the committed GDS)
   * - Attempt 2, 1070.2 x 222.1 um
     - 0.261
     - 0.171
     - 0.178
     - a2_fast, a2_typical, a2_slow
   * - Attempt 3, 1075.0 x 222.1 um
     - 0.242
     - 0.155
     - 0.163
     - a3_fast, a3_typical, a3_slow
   * - Attempt 4, 1075.0 x 222.1 um
     - 0.242
     - 0.153
     - 0.153
     - a4_full2 (layout4)
   * - Attempt 5, third op-amp candidate, 1080.3 x 223.0 um
     - 0.211
     - 0.152
     - 0.247
     - full (layout5)

The schematic figures recorded earlier (0.140, 0.053 and 0.043%) date from before the stage lost its estimated wire loads. Without them the schematic errs by about +1 mV in the direction of the digit in steps 2 to 4, so it misses fast and typical itself. This error does not appear in any extraction, even with the extracted transistors set back to pre_layout=1 (x_a2_couple_pre_fast), and its cause was not traced.

The bench's breakpoint subcircuit gained breakpoints from 11 to 14 ns during this work. Attempt 2 and the schematic, rerun at fast with it, moved by less than 0.001% (a2_fast_rerun, x_schem_fast_rerun), so the runs before and after the change are compared directly.

2 Attempt 1
-----------

The op-amp and the output switches sat at the far ends of one long row, with the capacitor array between them, so OUTP and OUTN ran on 750 um tracks of the routing channel. The signed step gain errors at fast were -0.065, -0.331, -0.501 and -0.591%.

Capacitors were removed from the extracted netlist in groups and the edited netlist simulated through the configuration's extracted key (run folders x_a1_*_fast). Removing only the four capacitors between OUTP or OUTN and auxp or auxn moved every step by about +0.38%, as much as removing every capacitor on OUTP and OUTN, so the output load itself did not matter. OUTP coupled 8.4 fF into auxp and OUTN 8.1 fF into auxn, where about 390 fF hold the nulling voltage. About 2% of the output step then reached the nulling pair, which at a tenth of the input pair's transconductance lowered the gain by about 0.4%. The top plates also carried 3.0 to 3.6 fF more wiring to their Cs bottom plates than to their Cf bottom plate, and 1.2 to 1.4 fF to the bottom plates of the other pair, which follow the outputs while this pair amplifies.

3 Attempt 2
-----------

The P half of the output path (the P output switches of both pairs, the second stage, Xccp, the P CMFB sense switches and the P hold switches) is placed in the lower row and the N half in the upper row, so OUTP takes the lowest level of the channel and OUTN the highest, over the same stretch left of the array. The hold capacitors follow the P hold switches at the array edge, with the nulling pair above them. The top-plate and idle switches moved to the lower row between the array and the input quad, so every summing-node terminal is in the lower row and the summing nodes take the lowest levels. The summing nodes, auxp, auxn, OUTP and OUTN share levels only among themselves, with VSS shield tracks between levels.

In the array the Cs halves of a column take the two rows next to the ring and Cf the two next to the straps, turned over in the mirror column. Cs and Cf of a side then hold one unit in every row and see the same wiring. The columns are 12.2 um apart with a Metal5 VSS line between each two, and are ordered A-P, A-N, B-N, B-P from the edge to the centre, so that each top plate borders its own pair where it can.

The couplings read from the extraction (signoff extract, run folder a2_extract) are compared in the following table.

.. list-table::
   :header-rows: 1

   * - Coupling
     - Attempt 1 (fF)
     - Attempt 2 (fF)
   * - OUTP to auxp, OUTN to auxn
     - 8.4, 8.1
     - 0.9, 0.8
   * - Top plate to Cs less top plate to Cf, by side
     - +3.0 to +3.6
     - -0.0 to +0.2
   * - Top plate to bottom plates of the other pair, by side
     - 1.2 to 1.4
     - 0.3 to 0.8

The signed step gain errors at fast are -0.261, -0.150, -0.160 and -0.124%. With every capacitor between two signal nets removed, and those to VSS and VDD kept, they are -0.182, -0.110, -0.101 and -0.089% (x_a2_couple_fast). Removing only the two output-to-hold couplings gives about +0.05% on every step (x_a2_outaux_fast). Removing the couplings of the summing nodes gives at most +0.03% (x_a2_sumcouple_fast), and removing their capacitance to VSS and VDD changes nothing (x_a2_sumground_fast).

4 Attempt 3
-----------

The hold switches are drawn with their source and drain columns 2.4 um apart instead of 0.8 um, and turned round so that the output column comes first and the output track ends before the hold node's stubs rise. OUTP to auxp falls from 0.92 to 0.62 fF and OUTN to auxn from 0.81 to 0.56 fF. The signed step gain errors at fast are -0.242, -0.134, -0.144 and -0.108%. DRC and LVS pass (signoff run --only drc,lvs, run folder a3_drclvs), and layout/rule_check.py finds no violation of either rule. Attempt 3 was the drawing kept until attempt 4.

5 Attempt 4, sampling-enable delay
----------------------------------

The capacitor pair's schematic gained a delay cell in its sampling enable (xpsd, an sg13g2_dlygate4sd3_1 from PS to psd, which replaces PS on the first input of xsampb), so the drawing of attempt 3 no longer matched it. In the attempt-3 GDS LVS found 8 NMOS and 8 PMOS fewer than the schematic (run folder /work/runs/layout4/a3_lvs). The drawn stage's list of capacitor-pair cells gains xpsd after xsampb, so each pair's logic row takes one more cell and PS and psd get their own tracks like the rest of the logic. Placed before xsampb, the cell's short psd track needed a new level and the stage grew by 0.9 um in height (placements compared in /work/runs/layout4/probe). Placed after it, the track fits into an existing level and the stage keeps its 1075.0 x 222.1 um.

Only five tracks of the channel change level (P2, and nup, ndown, pad and sampb of pair B), every one of them in the upper part of the channel among the logic nets. The summing nodes, the outputs and the hold nodes keep their terminals and their tracks, and their extracted capacitance to every other net is unchanged to 5 aF against attempt 3. DRC and LVS pass (run folder /work/runs/layout4/a4_drclvs, 725 devices and 37 ports), and layout/rule_check.py reports no violation of either rule.

The extracted figures are from ``signoff run`` on the copy of the configuration, with -j 2 and the project's venv first on the path, run folder /work/runs/layout4/a4_full2. The signed step gain errors are given in the following table, with attempt 3 for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - Attempt 3, steps 1 to 4 (%)
     - Attempt 4, steps 1 to 4 (%)
     - residue_gain, attempt 4 (%)
   * - Fast
     - -0.242, -0.134, -0.144, -0.108
     - -0.242, -0.136, -0.140, -0.113
     - 0.242
   * - Typical
     - -0.155, -0.055, -0.135, -0.085
     - -0.153, -0.055, -0.122, -0.087
     - 0.153
   * - Slow
     - -0.153, -0.067, -0.163, -0.098
     - -0.153, -0.066, -0.129, -0.094
     - 0.153

The delay moves only step 3 by more than 0.1 mV in either conversion. In attempt 3 the errors of that step held an offset of -0.93, -0.84 and -0.68 mV at fast, typical and slow, against about +0.5 mV in steps 2 and 4. With the delay they hold +0.48, +0.27 and +0.13 mV, and the gain part of step 3 falls at typical and slow. Why the delay moves step 3 alone was not traced. Slow, which step 3 set, falls from 0.163 to 0.153%, and step 1 now sets the row at every corner. Fast still misses the row by the op-amp's finite gain, as section 7 explains.

The planted fault still removes the Via4 under every strap landing. Only its hunk header moved by one line, to follow the added cell. The copy of the configuration cannot catch it, because its absolute layout key makes the fault's LVS read the clean GDS (faults group in a4_full2). Built from a patched copy of the script into /work/runs/layout4/gds/fault.gds, the fault fails LVS with 42 cap_cmim in the layout against 30 in the schematic (``signoff run --only lvs``, run folder /work/runs/layout4/fault_lvs).

6 Attempt 5, op-amp sizes
-------------------------

The third candidate for the op-amp's gain at fast (note on the op-amp swing gain at fast, section 2) was drawn into the stage. The op-amp tables take its sizes. These are m6, mc2 and m7 at 14 fingers, m6, the first-stage loads and their replicas at 1.25 um, and m7 and its replica at 1 um. The cascode resistor is drawn as Xrca and Xrcb in line at the end of the lower row, and the tap vcas1 joins them to the gates of mc1p, mc1n and mc1r. No other device is moved.

The second stage is 6.3 um shorter in both rows, so everything from the hold switches to the bias moves left by that much. The longer loads, replicas and resistor lengthen the right end of the lower row by 11.6 um, and the stage grows to 1080.3 um wide. Without the gates of the first-stage cascodes, one of vcas's seven terminals lies in the upper row instead of one of ten, so its track no longer shares a level with the lower row's bias nets. vcas takes a level of its own (its place is taken by vcas1), and the channel grows by 0.9 um to a height of 223.0 um (levels compared in /work/runs/layout5/probe). The summing nodes, the outputs and the hold nodes keep their levels. Their extracted capacitance to every other net moves by at most 7 aF against a4_full2, apart from OUTP and OUTN, which lose 7.4 and 7.5 fF with the smaller second stage, and auxn, which gains 0.7 fF to VSS. OUTP to auxp and OUTN to auxn stay at 0.62 and 0.56 fF.

DRC and LVS pass (run folder /work/runs/layout5/drclvs, 726 devices and 37 ports, and LVS again against the kept copy of the candidate's schematic in /work/runs/layout5/scratch_c_lvs), and layout/rule_check.py reports no violation of either rule. The planted fault applies with its hunk header one line lower, to follow the added resistor. Built from a patched copy of the script into /work/runs/layout5/gds/fault.gds, it fails LVS with 42 cap_cmim in the layout against 30 in the schematic and no difference in the other devices (run folder /work/runs/layout5/fault_c_lvs). The faults group of the whole run (run folder /work/runs/layout5/full) reports the fault caught, but that LVS read the clean GDS against the op-amp set back to its earlier sizes (4 rppd against 3), so it proves nothing.

The extracted figures are from ``signoff run`` on the copy of the configuration, with -j 2 and the project's venv first on the path, run folder /work/runs/layout5/full. The signed step gain errors are given in the following table, with attempt 4 for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - Attempt 4, steps 1 to 4 (%)
     - Attempt 5, steps 1 to 4 (%)
     - residue_gain, attempt 5 (%)
   * - Fast
     - -0.242, -0.136, -0.140, -0.113
     - -0.211, -0.113, -0.122, -0.093
     - 0.211
   * - Typical
     - -0.153, -0.055, -0.122, -0.087
     - -0.152, -0.052, -0.121, -0.079
     - 0.152
   * - Slow
     - -0.153, -0.066, -0.129, -0.094
     - -0.175, -0.247, -0.127, -0.097
     - 0.247

Step 1 at fast improves by 0.031%, and fast still misses the row by 0.011%. Slow now misses it in step 2. There the error of the conversion with the negative residue grows from +1.06 to +2.43 mV, while that of the other conversion falls from +0.46 to +0.16 mV. The cause of this was not traced.

The candidate was taken out of the schematic while this attempt was drawn, because it missed the supply current and the input offset (note on the op-amp swing gain at fast, section 3). Attempt 4 therefore remains the drawing kept. The script of attempt 5, its rebased fault and the copy of the schematic that its LVS ran against are kept in /work/runs/layout5/attempt5.

7 What remains
--------------

The couplings left in attempts 3 and 4 account for -0.02 to -0.06% at fast, step by step, against the netlist without them. The rest of the 0.242% is the op-amp's finite gain at fast (64.6 dB against 66 dB, the open row opamp_gain) acting on the extracted transistors, and is largest in step 1, whose output swing is widest. Fast therefore needs more op-amp gain at that corner, which is a change to the circuit, not to the drawing. Candidate C, at 66.3 dB in the schematic, still left the extraction 0.011% above the row at fast in attempt 5, so the gain alone does not reach it.
