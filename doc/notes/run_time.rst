Whole-IP run time and the levers on it
======================================

The first complete build ran the whole sign-off in about 500 CPU-minutes, of which the 24 adc runs took 394. CI may run on 2 cores with 120 minutes, so the CI job is held to 140 CPU-minutes before the model, the logic and the flow are added. The adc bench at typical and -12 mV was run four ways with the same circuits, all at once on the same 8-core machine. The following table gives the CPU time of each run (ngspice's total analysis time, schematic).

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
   * - 4 us, reltol 5e-4, trtol lowered to 1 by ngspice for the XSPICE devices
     - 805 s
   * - 4 us, reltol 5e-4, xtrtol = 7
     - 475 s
   * - 1.96 us (first conversion judged), reltol 5e-4, xtrtol = 7
     - 220 s
   * - 1.96 us, reltol 1e-3, xtrtol = 7
     - 200 s

xtrtol and the shorter run are kept. Loosening reltol saves only 9%. The earlier stops came at 1e-3 (note 'Whole-IP runs were slow at the project's tolerance'), so it is not taken.

Among the block benches, the residue bench's second conversion now starts one cycle earlier (2.02 to 1.69 us), and the threshold search costs about the same as the old ramp. Mismatch of the offset, which needs a whole nulling and one residue step per sample, runs 8 samples in CI and 30 with make offset-seeds. signoff/cpu_time.py prints every bench's CPU time and the total at the end of each CI run.

Later builds made each whole-IP run dearer. The following table gives the CPU time of one adc run at slow and of the whole ronta sign-off, each measured on the 8-core machine with the other runs of the sign-off sharing it.

.. list-table::
   :header-rows: 1

   * - Build and run
     - One adc run at slow
     - ronta sign-off, simulation only
   * - first complete build, CI run of that build
     - about 190 s
     - 127 CPU-minutes
   * - bootstrapped output switches, no wire loads in the residue stage, schematic (signoff sim adc --corner slow, eight inputs, -j 2)
     - 232 to 260 s
     - not run alone
   * - the same with the extracted residue stage in every row that uses it (.ci/run of a clean clone with the stage's layout key)
     - 425 to 506 s
     - 268.9 CPU-minutes

The extraction nearly doubles a whole-IP run, so the layout key is not kept in the whole-IP configuration. No further lever was measured, and the CI job stays above its budget, as the pending list says.

The agreement bench converts the same eight inputs at typical as the adc bench, on the same netlist, and its eight runs repeat the same block runs. The adc bench is therefore a command bench that composes its deck as the agreement bench does, and both simulate through one function that runs a deck once within a sign-off. A deck is known by its text, with every included file standing for its statements and the control image for its content. The first run holds a lock while it simulates and leaves a record in the sign-off's folder, and a later run with the same deck reads the figures and DOUT waveform of the earlier one and books no CPU time. A bench run of adc and agreement at typical and -12 mV (signoff sim adc agreement --corner typical --at vin_mv=-12 -j 2, run folder /work/runs/lead/share_tt) gave the same code in both and 0 s for the agreement's conversion, whose block runs took 5.4 and 13.2 s. The agreement's eight runs took 2560 s in the last CI run, of which the conversions were nearly all.

Three levers on the CI budget have been tried and kept: the truncation tolerance restored with xtrtol and every bench cut to its last judged instant (first table), the extracted residue stage left out of the whole-IP rows (second table), and the conversions shared between the adc and agreement benches (above). Each whole-IP run spends over 90% of its analysis time evaluating the 1266 PSP transistors of the IP at about 28,000 Newton iterations (adc at fast, -312 mV, run folder /work/runs/lead/dbgv_a), and most timepoints fall in the first 14 ns after each clock edge, where the phases switch. The breakpoints that keep the runs from stopping and the header of the control logic each add to that, by about 13% of timepoints for 0.25 ns spacing over the first 4 ns and about 10% of analysis time for the header's gates, so only the 2 to 3 ns and 12 to 13 ns stretches carry the finer spacing. A run at a looser reltol saves 9% and is not taken, because the stops came back there.
