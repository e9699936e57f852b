.. ==============================================================================
.. design_review.rst  Findings of the plan reviews and their coverage
.. ==============================================================================

Ronta design review
===================

1 Findings
----------

The plan was reviewed before design work by reviewers who had the requirements and the plan only. Each finding came with a failing case worked by hand, and the plan was fixed before any circuit was drawn. A second review of the plan, again by reading alone, gave findings R2-1 to R2-4. Findings R3-1 to R3-9 came from running the whole sign-off on the first complete schematic and reading its netlists, benches and logs. The table below lists every finding, its severity (blocks a row, costs margin, cosmetic), the fix that was made and the bench or run that fails on the fault as found. "Pending" names the later part that brings the covering test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The top plates sample VCMI, so every residue carries twice the op-amp offset. A 5 um2 PMOS pair with NMOS loads gives about 1.8 mV sigma, which is 3.7 LSB sigma at the input against 4 LSB for the DC rows.
     - blocks a row
     - Auxiliary nulling pair with hold capacitors, nulled in the last two tracking cycles.
     - offset bench, one nulling and one residue step with every device's mismatch drawn (row input_offset, 3 sigma within 1 LSB over 8 samples in CI; make offset-seeds runs 30).
   * - DR-2
     - 20 mV systematic, 2 mV tap and 3 x 20 mV sigma give 82 mV against the 80 mV threshold rows, and a sigma from 30 samples can read 26% high.
     - blocks a row
     - Comparator sized for 12 mV sigma and 10 mV systematic error, about 62 mV in all (model/budget.py).
     - sub_adc bench, rows threshold_high and threshold_low over 30 samples.
   * - DR-3
     - A three-level last digit gives S = round(1024 Vd/Vref), one code high over the top quarter of every bin (-131 mV reads 378 for 377).
     - costs margin
     - The last digit is a sign decision: SIGN switches the upper comparator's references to VOCM.
     - adc bench at -131 and +372 mV (dc_inputs, function_typical).
   * - DR-4
     - A 20 ns non-overlap and a 3 ns lead leave a 60 ns amplifying window at slow, while the residue row judges 70 ns with bench phases.
     - costs margin
     - Non-overlap 6 to 10 ns and lead 1.5 to 3 ns at every corner; GBW sized at slow with wcs passives.
     - phase bench, rows amplifying_window, nonoverlap_min, nonoverlap_max, early_lead_min and early_lead_max; the adc bench runs the real phase generator.
   * - DR-5
     - DOUT and DVALID changed on the same edge, so a receiver reading at the DVALID rise races the code.
     - costs margin
     - DVALID rises at the falling clock edge, half a cycle after DOUT changes.
     - benches/read_dout.py prints dout_setup_ns, row dout_setup at least 40 ns; the logic testbench assertion is pending.
   * - DR-6
     - A sequencer starting one edge after the synchronizer gave the first code 12 cycles after a release just after an edge.
     - blocks a row
     - The sequencer's reset state is a tracking cycle four edges before R1.
     - wake bench, releases 1 ns before and 1 ns after a clock edge (rows wake, wake_stretch); logic testbench pending.
   * - DR-7
     - The CMFB preset ended 167 ns after release while the bias at slow and -40 C is not yet valid, leaving about 100 mV of common-mode error at R1.
     - costs margin
     - The preset lasts to the second edge after the synchronizer output, at least 500 ns after release; the bias settles within 400 ns.
     - wake bench prints cm_error_mv at R1, row wake_common_mode at most 20 mV; startup bench, row bias_startup.
   * - DR-8
     - VCMI of 0.25 V plus 50 mV tolerance exceeds the 0.28 V headroom ceiling at 1.08 V, slow, -40 C.
     - costs margin
     - VCMI from its own reference, kept below the headroom limit that a replica of the input device and tail shows.
     - startup bench prints vcmi_v and vcmi_headroom_mv (rows vcmi_slow and vcmi_headroom).
   * - DR-9
     - The boosted gate reaches Vin + VDD with the body at VSS, so a stress rule on every terminal pair failed by construction; no over-range input was stated.
     - cosmetic
     - The rule covers VGS, VGD and VDS; inputs of +-0.7 V give 0 or 1023 without harm.
     - bootstrap bench prints stress_max_v at fast (row bootstrap_stress); the +-600 mV conversions are pending.
   * - DR-10
     - A transmission gate at 1.08 V is weakest near 0.54 V with 0.54 V of reverse body bias on both devices, so a table with the body at the source overstates its conductance.
     - costs margin
     - Ron is taken from whole switches with the bodies at the rails (sizing/switch_ron.py); a boosted gate where that shows more than 1 kohm.
     - switch bench at slow -40 C and 85 C (row switch_ron). It fails: see signoff/pending.
   * - DR-11
     - 24 adc, 8 agreement and the wake runs at 6 CPU minutes each take 217 of the 240 core-minutes, before any planted fault.
     - blocks the CI aim
     - 36 whole-IP runs of at most 4 CPU minutes at slow; faults aimed at block benches.
     - signoff/cpu_time.py prints the simulation time of every bench run in CI.
   * - DR-12
     - The logic's leakage at fast and 85 C is not in the Liberty and could exceed its 0.5 uA share.
     - risks a row
     - Serial correction to keep the logic small. The routed logic drew 2.220 uA at fast, so the control logic runs from a switched rail behind a sg13_hv_pmos header with held outputs (note on the header on the control logic).
     - sleep bench at fast, 85 C, with the routed netlist at transistor level (row sleep_current, 1.541 uA).
   * - DR-13
     - Channels long enough for 72 dB raise Cin above 110 fF, drop beta to 0.37 and bring the second pole near crossover.
     - costs margin
     - A0 of 66 dB, Cin + Cp at most 150 fF, beta at least 0.43, 0.12% static and 0.08% settling.
     - sizing/gmid.py tables at slow, -40 C (gm/gds and Cgg against L); loop bench at every corner.
   * - DR-14
     - Pair A's digit was read at the end of its holding window, with only the non-overlap as hold margin.
     - cosmetic
     - Pair A is read at the falling clock edge and pair B at the rising edge, each mid-window.
     - logic testbench with +-20 ns of latch skew, pending.
   * - R2-1
     - The bootstrap was held on through sleep, so its boost capacitor drained with the clock stopped, and after release it tracked until R1 with no recharge. The wake bench held one DC input, so the first code could pass with the plates never moving.
     - blocks a row
     - The bootstrap is held off in power-down with its capacitor charging, and turns on at release.
     - wake bench steps the input between the ends of full scale 10 ns before each release, the first after a DC-settled sleep.
   * - R2-2
     - No judged run gave the op-amp an offset, so a nulling loop that did not null passed every row; a PMOS nulling pair has no headroom at a 0.6 V gate level.
     - blocks a row
     - The nulling pair is budgeted at a 0.6 V gate common mode (NMOS pair); a fixed 5 mV imbalance is imposed in a residue bench.
     - offset bench with 5 mV on one input device (row stage_nulling_residual, within 0.25 mV at every corner), and the nulling bench (row nulling_residual).
   * - R2-3
     - STROBE and the top-plate switches both followed the early phases, so the comparators could fire first and their kickback be sampled.
     - blocks a row
     - STROBE is the NOR of the two top-plate gate nodes after their drivers, so it fires only once both switches are off.
     - phase bench prints strobe_delay_ns (row strobe_delay, above 0 at every corner).
   * - R2-4
     - Mode bits from the logic changed about 1 ns after the clock edge that also strobes D1, so the mux could move before D1 resolved.
     - blocks a row
     - The logic changes mode bits at the opposite clock edge, half a cycle early, and kit flip-flops in the phase generator re-time them at the rise of P1 or the fall of P2.
     - adc bench with the re-timing in transistors; the flow's constraint on these outputs is pending with the flow.
   * - R3-1
     - Whole-IP runs stopped with 'timestep too small' 9 to 12 ns after clock edges, and the residue bench failed its operating point at slow. A stopped run is a failed row.
     - blocks a row
     - Solver breakpoints from 0 to 13 ns after every clock edge in the whole-IP benches, and after every phase edge and digit change in the residue and offset benches; gmin back at its default.
     - every adc, wake, residue and offset run at the three corners completes (a stopped run fails its rows).
   * - R3-2
     - Pair B had TRK tied low, so in the nulling cycles it latched the comparators' decisions on the input and switched its references onto the tied summing nodes. The held offset followed D1, and conversions at slow read -2, -3 and +3 LSB.
     - blocks a row
     - Pair B's TRK pin takes TRK, so the idle pair's digit switches nothing.
     - offset bench, nulled offset with pair B latching +1 and -1 (row offset_digit_shift, 7.47 mV at slow with the fault, 0.008 mV repaired); planted fault pair_b_trk_low.
   * - R3-3
     - The residue, loop and nulling benches fed the op-amp an ideal 10 uA, while the bias gives 6.3 uA at slow and 15.5 uA at fast, so GBW, settling and the loops were judged at the wrong current.
     - costs margin
     - The benches take IB (and VCMI) from a bias block instance. The op-amp was re-centred on it: 1.05 pF Miller capacitors, a 1.25 um second-stage PMOS and a lower cascode bias.
     - loop bench (rows opamp_gbw at slow and opamp_gain at fast), residue bench (residue_gain), nulling bench, all on the bias block.
   * - R3-4
     - A release with no valid code was given the time to the next PD rise and passed; the wrapper delayed PD by 1 ns; the R1 common mode was read at fixed instants.
     - blocks a row
     - A release with no code fails; PD passes the wrapper in 10 ps; R1 is found from the first fall of TRK and the next fall of P1e.
     - benches/read_dout.py test case wake_no_valid_code; wake bench (rows wake and wake_common_mode).
   * - R3-5
     - The residue bench divided the error of steps 2 to 4 by twice the input difference instead of the ideal output difference, so their gain error read at half size.
     - costs margin
     - Each step judged against its ideal residue, D = +1 and -1 at 0.34 to 0.48 V out; the sampled input read where the top plates open.
     - residue bench prints step1_gain_pct to step4_gain_pct (row residue_gain).
   * - R3-6
     - The startup bench compared settling with the bias's own final current and printed no current after the ramp, so a bias that never started passed.
     - blocks a row
     - IBOP judged against the beta multiplier's current at each corner, and the ramp case against the release case.
     - rows bias_current_typical, bias_current_slow, bias_current_fast and bias_ramp_current; planted fault start_kick_wrong_gate.
   * - R3-7
     - Thresholds were found on a 6 to 18 mV grid, so 30 samples took five values; the slow corner had no threshold row.
     - costs margin
     - Bisection to 0.5 mV with a fresh run for each decision.
     - sub_adc bench (rows threshold_high, threshold_low and sign_threshold over 30 samples, threshold_high_slow and threshold_low_slow).
   * - R3-8
     - Sleep current had 8% margin at fast with the clock stopped low only, and the logic and phase generator drew about 2 uA of it.
     - risks a row
     - Fixed: the control logic runs behind a header with its 16 outputs held, and the phase generator stays on VDD (note on the header on the control logic). The first header, which also cut the phase generator, stopped 5 of the 8 adc runs at slow and was taken out. The sleep bench rests the clock low and then high, lists the current by block, and reads 1.541 uA at fast.
     - sleep bench with the clock stopped low and high, current by block (row sleep_current).
   * - R3-9
     - One whole-IP run took 18 to 22 CPU-minutes and the whole run about 500 CPU-minutes, against 180 for CI on 2 cores.
     - blocks the CI aim
     - xtrtol=7, the first conversion judged, each bench simulated only to its last judged instant, and a shorter residue bench.
     - signoff/cpu_time.py prints the CPU time of every bench and the total in CI.
   * - R4-1
     - Extracted residue step missed 0.2% at 1.08 V, 85 C; VCMI fell to 0.14 V.
     - blocks a row
     - VCMI from a VDD-independent reference; replica at the op-amp's input density.
     - extracted residue bench at the crossings.
