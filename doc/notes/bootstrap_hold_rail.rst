Input bootstrap held 0.5 mV above the rail
==========================================

bootstrap_stress read 1.3205 V at fast against 1.32 V. The hold PMOS tied the connect gate to VDD, and the top plate, recharging towards VDD, lifted it through the connect PMOS, as in the output switch (note 'Output switch connect gate above VDD'). The hold PMOS now returns the gate to the top plate with its own gate on the boosted node, and the park gate is gone. That alone read 1.3208 V, now across the capacitor's devices, because the gear method overshot VDD by about 1 mV while the boost capacitor recharged. The bootstrap bench now places breakpoints every 0.5 ns for 8 ns after each edge of EN. The bench then reads 1.319997 V at fast and 229.9 ohm at slow (signoff sim on the bootstrap bench at the three corners, schematic). The devices across the capacitor see VDD itself, so the row has no margin.
