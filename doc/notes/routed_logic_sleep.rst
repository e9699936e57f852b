Routed control logic in the sleep bench
=======================================

The sleep bench simulates the control logic as the stock OpenROAD flow routes it. The make target routed runs flow/run.sh into build/flow, reads the routed Verilog (6_final.v) back into Yosys against the kit's typical Liberty as blackbox cells, and converts it with rtl/spice_netlist.py into the subcircuit ronta_control of kit cells, with the same ports and port order as the Yosys netlist of rtl/synth.ys. The target is a prerequisite of make test and make signoff, so the netlist exists before the sign-off runs.

The flow does not synthesise the RTL. It takes the Yosys netlist of rtl/synth.ys (SYNTH_NETLIST_FILES), so the routed target depends on make rtl. Section 4 gives the reason. With the kept settings, make routed took 59 CPU-s of user time and 12 s of system time on one core, conversion included.

The routed Verilog leaves out the physical-only cells. The converter therefore counts the components of the routed DEF by cell and compares them with the Verilog. A cell that is missing from the Verilog and has no devices in the kit's SPICE library is dropped and counted in the header of the generated file. One with devices and only supply pins (a decap) is added on VDD and VSS, and any other stops the conversion.

The adc and wake benches run the RTL through d_cosim, and no bench includes the Yosys netlist itself.

1 Cell counts
-------------

The following table compares the two netlists with the first flow settings, under which the flow synthesised the RTL again with its own ABC script. That script maps the same 34 flip-flops into 280 cells, against 200 from rtl/synth.ys.

.. list-table::
   :header-rows: 1

   * - Cells
     - Yosys netlist
     - Routed netlist
   * - logic from synthesis, tie cell included
     - 200
     - 280
   * - clock tree buffers (buf_4)
     - 0
     - 9
   * - clock tree dummy loads (6 inv_1, 1 buf_1)
     - 0
     - 7
   * - input and output buffers (buf_1)
     - 0
     - 21
   * - placement repair buffers (buf_1)
     - 0
     - 17
   * - hold repair (dlygate4sd3_1)
     - 0
     - 1
   * - total with devices
     - 200
     - 335
   * - fill without devices (124 fill_1, 2512 fill_2), dropped
     - 0
     - 2636

The global router found no antenna violation, so no antenna diode was inserted, and the platform places no tap cells. The outputs of the clock tree dummy loads are left open in the flow, and each gets a node of its own in the SPICE netlist.

2 Sleep current
---------------

The following table gives the sleep bench at fast (ff, 1.32 V, 85 C) with both netlists, schematic, with the first flow settings and the logic on VDD. The routed run is signoff sim signoff/ronta.toml sleep --corner fast -j 1 --out /work/runs/routed/sleep_fast. The Yosys figures come from the note on the logic header.

.. list-table::
   :header-rows: 1

   * - Figure (uA)
     - Yosys netlist
     - Routed netlist
   * - whole IP, clock low
     - 2.894
     - 3.619
   * - whole IP, clock high
     - 2.878
     - 3.562
   * - control logic, clock low
     - 1.495
     - 2.220
   * - control logic, clock high
     - not recorded
     - 2.174

The other blocks draw the same 1.399 uA with both netlists. With the routed netlist the row sleep_current is missed, 3.619 uA against 3 uA, and the control logic alone exceeds the 1.2 uA that the power plan allowed for logic and clock path.

The leakage of the kit's fast Liberty, summed over the cells, rises by the same ratio as the simulated logic current (1.48 against 1.485). By that sum, 88% of the routed logic's leakage is in the cells of the flow's own synthesis and 12% in the clock tree, buffers and hold cell, so about 0.27 uA of the 2.22 uA is in what placement, clock tree synthesis and repair add. This split is an estimate from the Liberty, not a simulation.

3 Area mapping
--------------

One flow run with ABC_AREA=1 in the environment (flow/run.sh /work/runs/routed/flow_area_probe, not simulated) mapped the logic into 251 cells and needed 12 placement repair buffers instead of 17, 301 cells in all, with 0 routing violations, 42.27 ns of setup slack and 0.129 ns of hold slack. Its summed Liberty leakage is 17% below that of the first flow settings. Scaled from the simulated 2.220 uA, the logic would draw about 1.85 uA and the whole IP about 3.25 uA, so area mapping alone would not meet the 3 uA row. The simulation in section 4 gave far less.

4 Leakage of the flow settings
------------------------------

Each setting was first tried alone against the first flow settings, and the useful ones were then combined. Every flow run went into a folder of its own under /work/runs/leakage (the run name with _flow appended), was read back and converted as the routed target does, and was simulated at fast with the sleep deck that signoff sim had written for the bench (/work/runs/leakage/baseline_sleep, logic on VDD), with only the ronta_control subcircuit replaced and any new kit cell taken from the kit's SPICE library. That deck was run by hand with ngspice in the folder hand_NAME, because the bench includes the netlist of build/flow. On the first netlist it gives exactly the 3.6186 uA of signoff sim signoff/ronta.toml sleep --corner fast -j 1 --out /work/runs/leakage/baseline_sleep. All figures are schematic.

The following table gives the runs. Every one gave 0 routing violations, positive setup and hold slack at both corners (benches/flow.py --reports-only) and no slew, capacitance or fanout violation in the final report.

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - Cells
     - Logic, clock low (uA)
     - Whole IP, clock low (uA)
     - Whole IP, clock high (uA)
     - Setup / hold slack (ns)
   * - baseline
     - first settings
     - 335
     - 2.220
     - 3.619
     - 3.562
     - 42.27 / 0.127
   * - area
     - ABC_AREA = 1
     - 301
     - 2.170
     - 3.569
     - 3.512
     - 42.27 / 0.129
   * - yosys
     - SYNTH_NETLIST_FILES, the netlist of rtl/synth.ys
     - 250
     - 1.902
     - 3.300
     - 3.244
     - 42.25 / 0.126
   * - noportbuf
     - DONT_BUFFER_PORTS = 1
     - 313
     - 2.093
     - 3.491
     - 3.434
     - 42.38 / 0.129
   * - ctsbuf1
     - CTS_BUF_LIST = sg13g2_buf_1
     - 335
     - 2.084
     - 3.483
     - 3.489
     - 42.10 / 0.133
   * - sizes
     - every drive strength above 1 in DONT_USE_CELLS
     - 335
     - 2.205
     - 3.604
     - 3.610
     - 41.54 / 0.140
   * - combo1
     - yosys, noportbuf and ctsbuf1
     - 229
     - 1.644
     - 3.043
     - 3.049
     - 42.17 / 0.138
   * - combo2
     - combo1, with -dont_use_dummy_load in CTS_ARGS
     - 222
     - 1.630
     - 3.029
     - 3.015
     - 42.19 / 0.136
   * - hold
     - combo2, with sg13g2_dlygate4sd3_1 in DONT_USE_CELLS
     - 222
     - 1.624
     - 3.023
     - 3.009
     - 42.19 / 0.136
   * - fs1
     - hold with the flow's own synthesis, ABC_AREA = 1 and the list of sizes
     - 272
     - 1.820
     - 3.219
     - 3.205
     - 42.16 / 0.143

Area mapping saved only 0.05 uA in simulation, against the 17% that the summed fast Liberty promised. That Liberty is characterised at -40 C, where the cells rank differently from 85 C. To rank the cells at the sleep corner, the leakage of every kit cell was simulated at ff, 1.32 V and 85 C and averaged over its input states (/work/runs/leakage/char). By those averages a sg13g2_dfrbpq_1 draws 21.9 nA, so the 34 flops alone take 0.744 uA, a sg13g2_buf_1 5.5 nA and a sg13g2_buf_4 17.1 nA. Summed over the cells, the averages came within 3.5% of the simulated logic current for every netlist without area mapping, and 4 to 6% below it for the two with area mapping.

The netlist of rtl/synth.ys gave the largest single saving, 0.32 uA, because the flow's own synthesis maps the logic into more cells. With the flow's synthesis, ABC_AREA and the list of sizes (fs1), the logic still drew 0.2 uA more than with the netlist of rtl/synth.ys and the same other settings. A run that also kept the non-inverting and2, and3, and4, or2, or3, or4 and a21o cells out of the flow's synthesis (fs2) gave 276 cells and an estimate 0.08 uA above hold, and was not simulated.

The port buffers (21 sg13g2_buf_1) cost 0.127 uA, and the ports close timing without them against the input and output delays of the SDC. A clock tree of sg13g2_buf_1 instead of sg13g2_buf_4 saved 0.136 uA, and the clock skew at setup in the final report rose from 0.247 ns (first settings, /work/runs/routed/flow_probe) to 0.268 ns. Without its dummy loads (7 cells) the tree saved another 0.014 uA. The H-tree needs 9 buffers for 34 sinks at 8 sinks a leaf, and a cluster diameter of 100 um instead of 50 um (run cluster, not simulated) did not change it.

Keeping every drive strength above 1 out of the flow (sizes) gained nothing, because buffer_ports then took sg13g2_dlygate4sd3_1 for all 21 port buffers. With DONT_BUFFER_PORTS only the hold cell is left of that kind, and sg13g2_dlygate4sd2_1 (7.5 nA) takes its place once sg13g2_dlygate4sd3_1 (12.9 nA) is excluded.

The 12 fanout buffers (sg13g2_buf_1) that placement adds to the netlist of rtl/synth.ys come from the fanout limit of 8 and stay.

5 Kept settings
---------------

flow/config.mk keeps the settings of run hold. The flow takes the netlist of rtl/synth.ys, places no port buffers, builds the clock tree of sg13g2_buf_1 without dummy loads and leaves sg13g2_dlygate4sd3_1 out. The routed netlist holds 222 cells, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
   * - logic of rtl/synth.ys, tie cell included
     - 200
   * - clock tree buffers (sg13g2_buf_1)
     - 9
   * - fanout buffers (sg13g2_buf_1)
     - 12
   * - hold repair (sg13g2_dlygate4sd2_1)
     - 1
   * - total with devices
     - 222
   * - fill without devices (89 fill_1, 1942 fill_2), dropped
     - 2031

make routed rebuilt build/flow with these settings, and the netlist is the same as that of run hold. python3 benches/flow.py --reports-only build/flow gives 0 routing violations, 42.1894 ns of setup slack and 0.1359 ns of hold slack, the worst of the slow and fast corners.

The routed netlist was checked against the logic in two ways. The testbench of tb/ ran in Icarus on build/flow/results/ihp-sg13g2/ronta_control/base/6_final.v with the kit's Verilog models and gave 0 failures in 435461, 435462 and 435465 checks (seeds 1 to 3, the same counts as on the RTL), and the reset test gave 0 unknown outputs in 1218 checks (/work/runs/leakage/equiv/final). Yosys proved the routed netlist equivalent to the netlist of rtl/synth.ys on all 734 compared points (equiv_make, equiv_simple and equiv_induct, with the kit's Liberty as cell models and async2sync on both sides), and to the RTL synthesised by Yosys on all 20 output bits with an induction depth of 16 (/work/runs/leakage/equiv). Every other trial netlist passed the same testbench.

The following table gives the sleep bench at fast with the kept settings, schematic. With the logic on VDD the figures are those of run hold. While this work ran, the header of the note on the header on the control logic went into the top level and the bench, and the signoff run (signoff sim signoff/ronta.toml sleep --corner fast -j 1 --out /work/runs/leakage/final_sleep) includes it. Its control figure is the current of the control pin, which feeds the header, the isolation gates and the logic on the switched rail.

.. list-table::
   :header-rows: 1

   * - Figure (uA)
     - Logic on VDD (hold)
     - With the header (final_sleep)
   * - whole IP, clock low
     - 3.023
     - 1.541
   * - whole IP, clock high
     - 3.009
     - 1.531
   * - control, clock low
     - 1.624
     - 0.117
   * - control, clock high
     - 1.621
     - 0.117

With the logic on VDD, the kept settings take 0.596 uA off the whole IP, but the row of at most 3 uA is still missed by 0.023 uA. The logic would have to come down to about 1.60 uA. Its 34 flops and the 166 other cells of rtl/synth.ys alone draw about 1.54 uA by the cell averages, and the clock tree and fanout buffers that the flow must add about 0.12 uA more, so none of the settings tried closes the gap. With the header the row is met. The netlist of the first settings, spliced into the same deck, gives 1.5408 uA (hand_header_kept) against 1.5411 uA for the kept netlist (hand_header_final, the same as final_sleep), so behind the header the flow settings change the sleep current by 0.3 nA.
