Start-up bench passed a dead bias
=================================

The startup bench measured settling against the bias's own final current, and the supply-ramp case printed no current at all. A bias that never started settled at once to its final zero and passed bias_startup. The bench now prints IBOP after the release (ibop_ua) and after the ramp (ibop_ramp_ua), and their difference. Rows bias_current_typical, bias_current_slow and bias_current_fast hold IBOP within 10% of the beta multiplier's current at each corner: 10.4, 6.3 and 15.5 uA. Row bias_ramp_current holds the ramp case within 5% of the release case.

A copy with the start-up kick drawn on the NMOS mirror gate held the core off. It read 0.011 uA at typical and failed bias_current_typical and bias_ramp_current (signoff sim on the startup bench, schematic). That slip is the planted fault start_kick_wrong_gate.
