Output switch connect gate above VDD
====================================

At fast and 85 C the connect gate of the bootstrapped output switch sat 0.1 to 0.2 mV above VDD for several nanoseconds after every turn-off, which read as 1.3201 V on the hold and start devices. The hold PMOS tied the gate to VDD, and the top plate, recharging towards VDD, coupled into it through the connect PMOS. The hold PMOS now returns the gate to the top plate, with its own gate on the boosted node, so the two nodes rise together and the park gate is no longer needed.
