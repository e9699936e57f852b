Header on the control logic
===========================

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

Header on the control logic alone
---------------------------------

Once the sleep bench simulated the routed control logic (note on the routed logic in the sleep bench), it read 3.619 uA at fast with the clock low, against 3 uA, of which 2.220 uA was the control logic. The header was then drawn again for the control logic alone (circuits/logic_header.sp). The phase generator stays on VDD, so no phase edge passes an isolation gate and the phase timing is the same as without the header. The 16 outputs of the logic pass always-on and2 or or2 gates that hold the level that the logic gives in reset, and PD_LOGIC holds the logic in reset and the outputs isolated until the rail sense sees vlogic up. In the d_cosim netlist of the logic, PD is sensed through an inverter on the switched rail and turned back in the digital domain, so the logic reads power-down whenever the rail is down.

The following table gives the runs made with it (signoff sim signoff/ronta.toml, schematic, run folders under /work/runs/lead).

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Run folder
   * - sleep, fast
     - 1.515 uA with the clock low and 1.504 uA with it high, of which 0.116 uA is the control pin (logic on the cut rail, header and isolation gates)
     - sleep_hdr
   * - adc, fast, five of the eight inputs
     - all five converted, at most 1 LSB
     - adc_fast_bp2
   * - wake, slow
     - 1.919 us, common mode 9.7 mV
     - wake_slow_hdr
   * - adc, slow, eight inputs
     - 3 of 8 stopped with timestep too small, 12.4 to 12.7 ns after a clock edge, as the gap delay's sense gate switched
     - adc_slow_hdr

The stops come where the gap delay ends at slow. A rerun of the -131 mV run that saved every node (run folder det1) showed the solver doubling its step through the sense gate's output edge, up to 286 ps, after which no shorter step converged. The deck is deterministic (two reruns stopped at the same 439.312 ns), and a change of its stop time alone moved the steps so that it ran through. A charge tolerance of 1e-15 C in place of the default 1e-14 C let the run go through, because the charge of a standard-cell node is below the default tolerance and its edge then never limited the step, but it cost 355 s of analysis against about 220 s (det3). Breakpoints every 0.25 ns from 12 to 13 ns after each edge were added instead.
With them, all eight adc runs at slow converted, at most 1 LSB from the ideal code, in 218 to 226 s of analysis each (run folder adc_slow_hdr2, which also carries the delayed sampling enable of the capacitor pairs). After the flow was set to place the Yosys netlist of rtl/synth.ys with fewer buffers (note on the routed logic in the sleep bench), the sleep bench read 1.541 uA at fast with the clock low and 1.531 uA with it high, of which 0.117 uA is the control pin (run folder /work/runs/leakage/final_sleep). The header is kept.
