# Ronta

Ronta is a 10-bit, 500 kS/s cyclic ADC IP for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C), made for a duty-cycled image-sensor housekeeping chip that reads column references and thermal diodes in short bursts, so its wake-up time and sleep current matter as much as its accuracy. It converts a 1.0 Vpp differential input around 0.6 V from a 6 MHz clock, with one 1.5-bit residue stage (Cs = Cf) reused for all nine residue steps: two capacitor pairs take turns, one amplifying its residue while the other samples it. The op-amp's input common mode (VCMI, 0.27 V at slow and cold rising to 0.37 V hot, from a reference that does not follow VDD) is set apart from the signal's to keep its PMOS input pair in saturation at 1.08 V, slow and cold, and an auxiliary nulling pair removes the offset that this otherwise doubles at the input.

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
        bias + start-up + VCMI --> all       | behind header|--> DVALID
                                             +--------------+
```

## Results

The table below gives the state of the transistor build and of the fourth drawn residue stage. Every figure comes from a simulation with junction areas and is named by its bench. The whole-IP rows simulate the schematic of the residue stage, which carries no estimated wire loads because LVS refuses ideal elements. Figures marked extracted come from `signoff run signoff/residue_stage.toml`, on the capacitance extracted from the layout that layout/residue_stage.py draws. Where a row is judged at every corner, the worst of typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C) is given with its corner. Every figure without a run named beside it comes from the CI run given below the table.

| Figure | Value | Limit | Bench | Source |
|---|---|---|---|---|
| DC inputs, largest code error of eight, first conversion after release | 1 LSB at every corner | 4 LSB | adc | schematic |
| Active power at 500 kS/s, typical, -12 mV | 0.539 mW | 1.8 mW | adc | schematic |
| Power-down current, clock stopped low or high, fast 85 C, routed logic behind its header | 1.544 uA | 3 uA | sleep | schematic |
| Release to first valid code | 1.919 us at slow | 2.0 us | wake | schematic |
| Output common-mode error at R1 after release | 8.9 mV at slow | 20 mV | wake | schematic |
| Residue gain error, 70 ns window, drawn stage | 0.149% typical, 0.156% slow, 0.1996% fast | 0.2% | residue | extracted |
| Residue gain error, drawn stage, crossings of 1.08 to 1.32 V and -40 to 85 C | 0.206% at tt and 0.259% at ff, 1.08 V, 85 C, missed; at most 0.184% elsewhere | 0.2% | residue | extracted, make crossings |
| Residue gain error, schematic | 0.036% typical, 0.018% slow, 0.102% fast | 0.2% | residue | schematic |
| VCMI at slow, and its headroom below the replica's limit | 0.274 V, 161 mV at slow | 0.22 to 0.28 V, 30 mV | startup | schematic |
| Op-amp gain with the residue load, at the bias block's VCMI | 67.3 dB at fast | 66 dB | loop | schematic |
| Op-amp gain-bandwidth | 73.8 MHz at slow | 70 MHz | loop | schematic |
| Differential / common-mode / nulling loop phase margin | 71.1 / 106.0 / 76.9 deg at slow | 60 / 45 / 45 deg | loop | schematic |
| Bias settling after release and supply ramp | 80 ns at slow | 500 ns | startup | schematic |
| Upper / lower threshold, no mismatch, slow | -4.2 / +8.5 mV | +-80 mV | sub_adc | schematic |
| Capacitor pair output switch Ron, slow 85 C | 501 ohm | 1 kohm | switch | schematic |
| Input offset over mismatch, 30 samples, mean and 3 sigma | -0.949 to +1.186 mV, missed | 0.977 mV | offset | schematic, make offset-seeds |
| Input offset over mismatch, the 8 samples of CI, mean and 3 sigma | -0.810 to +0.945 mV | 0.977 mV | offset | schematic |
| Layout area of the residue stage | 0.239 mm2 (1075.0 x 222.1 um) | | layout | drawn |
| SNDR, 240 kHz, -1 dBFS, slow (stretch 57 dB) | 59.44 dB | 54 dB | model | model, on the schematic's block runs |
| Model code against transistor code, eight DC inputs at typical | 1 LSB | 2 LSB | agreement | model and schematic |
| Control logic testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | logic | RTL |
| Routed control logic: violations, setup and hold slack at slow and fast | 0, 42.19 ns, 0.136 ns | 0, 0, 0 | flow | routed layout |

Every figure without a run named beside it comes from the clean-clone .ci/run of commit a7d48cc, with an empty HOME on 8 cores and nothing else on the machine, which exited 0 with SIGNOFF PASS for ronta (53 of 53 rows met, all five planted faults caught) and SIGNOFF OPEN for residue_stage (residue_gain met at the three corners; the two rule rows open as tool: rows, its planted fault caught); the earlier run of commit 4987920 gave the same figures. Later commits change documents only. The run took 2687 s and 262.0 CPU-minutes of user time, against the 180 CPU-minutes of the run-time plan, and signoff/cpu_time.py printed 240.7 CPU-minutes of simulation for ronta (the 24 adc runs 125.4, the three wake runs 35.1, offset 24.7, the planted faults 18.2) and 12.3 for residue_stage; the last run before the VCMI reference took 206.8, with the adc runs at 94.5. The extraction of the residue stage nearly doubles a whole-IP run (one .ci/run with its layout key in signoff/ronta.toml took 268.9 CPU-minutes of simulation in ronta alone), so signoff/ronta.toml simulates the schematic of the residue stage. signoff/pending lists every row that is not met and every part not built yet. The results of the longer runs outside CI are in the documents Ronta runs outside CI and Ronta block benches at the crossings.

## Set-up

The main job converts the eight DC inputs of the specification at typical and prints each code beside its ideal code:

    make convert

The tests (the unit tests of the budget, the layout rule scripts and the measurement scripts, both sign-off configurations, the list of open items and the simulation time of every bench) run with:

    make test

Both need ngspice 45 with d_cosim and Icarus Verilog 13 (ivlng), Yosys with read_slang, Python 3 with NumPy and gdstk 1.0.3 (from PyPI), KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which is installed with the machine and not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending. `.ci/run` is the CI job: it installs the Debian packages it uses, builds everything from source and runs `make test`.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level ronta.sp |
| benches/ | ngspice benches and the DOUT reader |
| layout/ | gdstk script of the residue stage and the own LU.b and wide-metal rule check |
| crossings/ | configurations, script and report of the block benches and the extracted residue stage at the crossings of the ranges |
| rtl/ | control logic in SystemVerilog, its d_cosim wrapper and synthesis |
| model/ | error budget |
| sizing/ | gm/ID, switch Ron and comparator delay sweeps, with their tables |
| signoff/ | sign-off configuration, locked limits and open items |
| doc/ | datasheet, design review and design notes |
| tests/ | tests of the measurement and budget code, test cases and planted faults |
