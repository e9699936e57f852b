Where the build departs from the plan
=====================================

These are the places where the first transistor build showed the plan wrong or incomplete, with what was done.

1. A cross-coupled first-stage load alone does not reach 66 dB in this kit; both op-amp stages are cascoded as well.
2. An NMOS nulling pair cannot drive the first-stage outputs directly at typical and fast (it sits in triode), so its correction is mirrored in through PMOS devices. Its headroom at a 0.6 V gate level is written beside it in the op-amp.
3. The nulling loop is inside the op-amp, where no bench source can break it; the loop bench injects the probe current at the hold nodes instead.
4. VCMI does not come from the replica of the input device and its tail, as the plan has it. A replica-based VCMI follows VDD, and at 1.08 V and 85 C it fell to 0.14 V, where the op-amp's gain and the extracted residue step failed. VCMI comes from its own reference (a fraction of an NMOS VGS plus the beta multiplier's PTAT drop), 0.27 V at slow and cold and 0.34 to 0.37 V at 85 C, and the replica, at the op-amp's input density, shows the headroom limit that it must stay below (note on the residue step at 1.08 V and 85 C).
5. The 10 uA bias spreads from 6.3 to 15.5 uA over the corners. It settles within 10% of its own final value in 67 ns at worst, but is not within 10% of 10 uA.
6. Transmission gates at slow reach 19.4 kohm at -40 C and 3.2 kohm at 85 C (the switch bench), as the design review foresaw. The capacitor pair's output switches still need the boosted gate drive of the plan; at typical they reach 1.1 kohm and the converter works.
7. The mode bits of the control logic change half a clock cycle early, and kit flip-flops in the phase generator retime them: TRACK and SIGN at the rise of P1, NULLING and SHORT (and the input-tie copy of TRACK) at the fall of P2. With TRACK retimed at the rise of P1, pair A tracks for 14 phases, not 15.
8. STROBE is the NOR of the two top-plate gate nodes after their drivers, so the comparators fire only once the sampling switches are off.
9. Pair B has no mode of its own: it samples and amplifies every cycle, and while the op-amp is idle its top plates sit on the tied inputs.
10. A whole-IP run of 4 us takes about 8 minutes of simulation at typical, twice the plan's 4-minute aim at slow. The adc bench judges the first conversion after release instead of the second and stops at 1.96 us, and averages its power over the converting cycles of that conversion, which bound the frame average from above.
