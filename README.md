# Ronta

Ronta is a 10-bit, 500 kS/s cyclic ADC IP for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C), made for a duty-cycled image-sensor housekeeping chip that reads column references and thermal diodes in short bursts, so its wake-up time and sleep current matter as much as its accuracy. It converts a 1.0 Vpp differential input around 0.6 V from a 6 MHz clock, with one 1.5-bit residue stage (Cs = Cf) reused for all nine residue steps: two capacitor pairs take turns, one amplifying its residue while the other samples it. The op-amp's input common mode (VCMI, about 0.25 V) is set apart from the signal's to keep its PMOS input pair in saturation at 1.08 V, slow and cold, and an auxiliary nulling pair removes the offset that this otherwise doubles at the input.

```
          VREFP VREFN                          CLK          PD
             |    |                             |            |
        +----v----v-----+               +-------v------+     |
        | reference     |--VTHH/VTHL--+ | phase        |     |
        | ladder        |--VOCM--+    | | generator    |<-- mode bits
        +---------------+        |    | +--+---+---+---+     |
                                 |    |    |P1 |P2 |STROBE   |
VINP --+--[bootstrap]--+   +-----v----v----v---v---v----+    |
VINN --+--[switches ]--+-->| residue stage               |    |
       |                   |  pair A <-> pair B          |    |
       |                   |  op-amp, nulling, SC CMFB   |<---+
       |                   +------+----------------^-----+    |
       |   VIN         residue    |    digits      |          |
       +-------> [mux] <----------+    (H, L)      |          |
                   |                               |          |
            +------v---------------+         +-----+--------+ |
            | sub-ADC: 2 StrongARM |--H, L-->| control      |<+
            +----------------------+         | (SV, d_cosim)|--> DOUT[9:0]
        bias + start-up + VCMI --> all       +--------------+--> DVALID
```

## Results

The table below gives the state of the first transistor build. Every figure is from a schematic simulation with junction areas and estimated wire loads (no layout exists yet), made by `signoff run signoff/ronta.toml` and named by its bench. Where a row is judged at every corner, the worst of typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C) is given with its corner.

| Figure | Value | Limit | Bench | Source |
|---|---|---|---|---|
| DC inputs, largest code error of eight, first conversion after release | 1 LSB typical, 3 LSB slow, 1 LSB fast | 4 LSB | adc | schematic |
| Active power at 500 kS/s, converting cycles, -12 mV | 0.525 mW | 1.8 mW | adc | schematic |
| Power-down current, clock stopped, fast 85 C | 2.76 uA | 3 uA | sleep | schematic |
| Release to first valid code | 1.917 us at slow | 2.0 us | wake | schematic |
| Output common-mode error at R1 after release | 8.2 mV at slow | 20 mV | wake | schematic |
| Residue gain error, 70 ns window | 0.156% typical, 0.264% slow, 0.204% fast | 0.2% | residue | schematic, missed at slow and fast |
| Upper / lower threshold, mean and 3 sigma of 30 seeds | -31 to +24 / -22 to +24 mV | +-80 mV | sub_adc | schematic |
| Differential / common-mode / nulling loop phase margin | 72.6 / 107 / 79.2 deg | 60 / 45 / 45 deg | loop | schematic |
| Bias settling after release and supply ramp | 67 ns at slow | 500 ns | startup | schematic |
| Op-amp offset after nulling a 5 mV imbalance | 0.257 mV at slow | 0.25 mV | residue | schematic, missed at slow |
| Capacitor pair switch Ron, slow -40 C | 19.4 kohm | 1 kohm | switch | schematic, missed |
| SNDR, 240 kHz, -1 dBFS, slow | not built | 54 dB | model | model |

The run took 21 minutes on 8 cores and 139 CPU-minutes in all, of which the 24 adc runs took 84 (about 3.5 minutes each) and the three wake runs 21. signoff/pending lists every row that is not met and every part not built yet.

## Set-up

The main job converts the eight DC inputs of the specification at typical and prints each code beside its ideal code:

    make convert

The tests (the unit tests of the budget and of the measurement scripts, the whole sign-off run, the list of open items and the simulation time of every bench) run with:

    make test

Both need ngspice 45 with d_cosim and Icarus Verilog 13 (ivlng), Yosys with read_slang, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which is installed with the machine and not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending. `.ci/run` is the CI job: it installs the Debian packages it uses, builds everything from source and runs `make test`.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level ronta.sp |
| benches/ | ngspice benches and the DOUT reader |
| rtl/ | control logic in SystemVerilog, its d_cosim wrapper and synthesis |
| model/ | error budget |
| sizing/ | gm/ID, switch Ron and comparator delay sweeps, with their tables |
| signoff/ | sign-off configuration, locked limits and open items |
| doc/ | datasheet, design review and design notes |
| tests/ | tests of the measurement and budget code, test cases and planted faults |
