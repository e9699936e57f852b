Logic header stopped the whole-IP runs at slow
==============================================

With PD high and the clock stopped, the sleep bench reads 2.894 uA at fast (ff, 1.32 V, 85 C) with the clock low and 2.878 uA with it high, against 3 uA (signoff sim signoff/ronta.toml sleep --corner fast -j 1, schematic). The following table gives the current by block with the clock low, from the copy of the top level in the bench with a supply source for each block. The power plan had allowed 1.2 uA for logic and clock path together.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
   * - control logic
     - 1.495
   * - residue stage
     - 0.556
   * - phase generator
     - 0.452
   * - bias
     - 0.244
   * - bootstrap switches, both
     - 0.090
   * - sub-ADC
     - 0.056
   * - whole IP
     - 2.894

A header was drawn for both logic blocks. They ran from a switched rail, vlogic, which a sg13_hv_pmos header (500 um by 0.4 um, 50 ohm at slow) fed from VDD, with an NMOS clamp that emptied the rail in power-down and a 2 pF MOS capacitor on it. Each of the 28 outputs of the two blocks passed an always-on and2 or or2 gate that held its power-down level, and one signal released the isolation and both resets once an always-on inverter saw the rail up. The following table gives the runs made with it (signoff sim signoff/ronta.toml, -j 1, schematic, run folders outside the repository).

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - sleep, fast
     - 1.175 uA with the clock low and high, of which 0.230 uA in the isolation gates
   * - adc, typical, 187 mV
     - 0 LSB, 0.531 mW
   * - wake, typical
     - 1.919 us, common mode 1.5 mV
   * - wake, slow
     - stopped with timestep too small at 0.929 us
   * - adc, slow, eight inputs (three tries below)
     - 5 of 8 stopped with timestep too small

Every stop at slow fell 3.4 to 3.8 or 12.4 to 12.7 ns after a clock edge, where a delay-sense NOR gate of the phase generator switched on its RC ramp (gap1, gap2 or lead2) and the next phase edge followed. The tries were as follows.

1. Breakpoints every 0.25 ns from 11 to 14 ns after each edge. The stops moved to 3.4 to 3.8 ns after an edge.
2. A buf_4 behind each phase's isolation gate, as the phase generator's own driver had, so the phase edges kept their former speed. The wake run at slow then completed (1.919 us, common mode 9.2 mV) and the sleep bench read 1.278 uA at fast, but 5 of the 8 adc runs at slow still stopped, three of them at 930.1 ns.
3. The same adc deck with the header replaced by 1 ohm stopped at the same 930.07 ns, and with the 2 pF rail capacitor taken out it stopped at 1.0135 us. The header device and its rail are therefore not the cause, and the isolation stage is the change left.

The cause was not found in the time given to it, so the header was taken out and the design is back to the logic on VDD. The sleep row is met without it (2.89 uA at fast against 3 uA), and the target of 1.5 uA from finding R3-8 stays open in the pending list. The sleep bench keeps what was built for this work: it rests the clock low and then high, prints the larger current, and lists the current by block from a copy of the top level with a supply source for each block.
