Switch bench stress from solver overshoot
=========================================

The switch bench read 1.3212 V at fast while every device of the output switches stayed at or below VDD. After each switching edge the boost capacitor recharges towards VDD, and the second-order gear method, with steps that grew to 0.25 ns and more, overshot VDD on the top plate by about 1 mV. Devices held at exactly VDD, as every device driven from the rails is, then read above 1.32 V. With a 0.1 ns step or backward Euler the overshoot was gone. The bench now places breakpoints every 0.5 ns for 8 ns after each switching edge, which costs about 1 s of CPU, where backward Euler took three times as long. Even then such devices read within a few nV of 1.32 V, on either side, so the bench prints the stress to 0.1 mV, the resolution that reltol=1e-4 gives at 1.32 V.

OUT is moved only while the switches are on. A falling OUT couples into the gate of a switch that is off, and at 0.25 V/ns it held that gate 2.5 mV below VSS at fast and 85 C, which reads as 1.3225 V on the devices that face the top plate and VDD.
