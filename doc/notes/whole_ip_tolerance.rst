Whole-IP runs were slow at the project's tolerance
==================================================

With the project's reltol of 1e-4 a 4 us whole-IP run took over 15 minutes, and with 1e-3 it stopped at a DAC or nulling transition with "timestep too small". The whole-IP benches use reltol = 5e-4, abstol = 10 pA, vntol = 10 uV and the KLU solver, with the breakpoints of the note on stops after clock edges. ngspice lowers trtol to 1 for XSPICE devices, and xtrtol = 7 restores it.

Even so a simulated microsecond of the whole IP costs about 115 s of CPU at typical, four fifths of it in the PSP model's evaluation (perf on the adc bench). A 4 us run would take about 8 minutes, twice the plan's aim, and the 36 whole-IP runs alone would exceed the CI budget. The adc bench therefore judges the first conversion after release and stops 30 ns after its DVALID (1.96 us), and its power figure is averaged over the converting cycles of that conversion, from R1 to DVALID. A 4 us run at typical (-131 mV) gave 0.5244 mW over those cycles, 0.5231 mW over the whole twelve-cycle frame and 0.5220 mW over the tracking cycles alone, so the figure reads 0.25% above the frame average and bounds it from above. The wake bench already requires the first code after each release within 4 LSB.
