Ronta 10-bit 500 kS/s cyclic ADC
================================

1 Description
-------------

Ronta is a 10-bit, 500 kS/s cyclic ADC IP for IHP SG13G2 with sg13_lv devices. It is made for a duty-cycled image-sensor housekeeping chip that reads column references and thermal diodes in short bursts, so its wake-up time and sleep current matter as much as its accuracy. It converts a 1.0 Vpp differential input around 0.6 V from a 6 MHz clock.

One 1.5-bit residue stage with Cs = Cf = 500 fF per side is reused for all nine residue steps. Two capacitor pairs take turns, one amplifying its residue with gain 2 while the other samples it, so every clock phase is one residue step. Two StrongARM comparators with thresholds at +125 mV and -125 mV give each step its digit, and a sign decision on the ninth residue gives the tenth bit. The op-amp is a two-stage Miller design with switched-capacitor CMFB. Its input common mode (VCMI, 0.27 V at slow and cold rising to 0.37 V hot, from a reference that does not follow VDD) is set apart from the signal's to keep the PMOS input pair saturated at 1.08 V, slow and cold, and an auxiliary nulling pair removes the op-amp offset while the input is tracked. The control logic counts phases, registers the digits and forms the code with redundant-sign correction. In power-down its supply is cut by a header and its outputs are held.

::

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
                +----------------------+         | logic behind |--> DOUT[9:0]
            bias + start-up + VCMI --> all       | its header   |--> DVALID
                                                 +--------------+

2 Pins
------

The IP has the following pins. Every digital input is a CMOS level of VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one supply for analog and logic
   * - VINP, VINN
     - input
     - differential input, 0.6 V common mode, -0.5 to +0.5 V differential full scale, up to +-0.7 V without harm
   * - VREFP, VREFN
     - input
     - references, 0.85 V and 0.35 V
   * - CLK
     - input
     - 6 MHz, 50% duty cycle
   * - PD
     - input
     - power-down, active high, asynchronous
   * - DOUT[9:0]
     - output
     - code, offset binary, 512 at zero input
   * - DVALID
     - output
     - rises half a clock cycle after DOUT changes and stays high for one cycle

The ideal code is clip(floor(512 (1 + (VINP - VINN) / Vref)), 0, 1023) with Vref = VREFP - VREFN. Inputs beyond full scale give 0 or 1023 and never wrap.

3 Operating conditions
----------------------

The following table gives the conditions under which the figures of this datasheet hold. Every figure at a corner uses the corner's process, supply and temperature together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs

Every bench drives VINP and VINN through 5 kohm per side, the references through 25 ohm each with 1 nF off chip, and CLK and PD through 50 ohm with 1 ns edges. DOUT and DVALID are loaded with 20 fF.

4 Electrical characteristics
----------------------------

The following table gives the main figures over the three corners. The source column says whether a figure comes from the model, the schematic or the extracted layout. Whole-IP and block figures come from the schematic configuration (signoff/ronta.toml) and the extracted figures from the residue stage's own configuration (signoff/residue_stage.toml) on the fourth drawing, both in the CI run named in the source column unless another run is named. The extracted residue step at the crossings of the supply and temperature ranges is in the document Ronta block benches at the crossings. Section 9 lists the rows still missed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Source, run
   * - Code error, eight DC inputs, first code after release
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 4 LSB
     - schematic, adc bench, clean-clone CI run of commit a7d48cc
   * - Residue step gain error, 70 ns
     - 0.149%
     - 0.156%
     - 0.1996%
     - 0.2%
     - extracted, signoff run on the residue stage's configuration, clean-clone CI run of commit a7d48cc
   * - Residue step gain error, 70 ns
     - 0.036%
     - 0.018%
     - 0.102%
     - 0.2%
     - schematic, residue bench, the same run
   * - VCMI as the top plates sample it
     - 0.319 V
     - 0.274 V
     - 0.374 V
     - 0.22 to 0.28 V at slow
     - schematic, startup bench, the same run
   * - Op-amp gain with the residue load, at the bias block's VCMI
     - 72.0 dB
     - 71.6 dB
     - 67.3 dB
     - 66 dB
     - schematic, loop bench, the same run
   * - Op-amp gain-bandwidth
     - 100.5 MHz
     - 73.8 MHz
     - 133.4 MHz
     - 70 MHz
     - schematic, loop bench, the same run
   * - Differential loop phase margin
     - 75.9 deg
     - 71.1 deg
     - 73.5 deg
     - 60 deg
     - schematic, loop bench, the same run
   * - Upper / lower threshold error, no mismatch
     - -1.7 / +2.2 mV
     - -4.2 / +8.5 mV
     -
     - +-80 mV
     - schematic, sub_adc bench, the same run
   * - Upper / lower / sign threshold, mean and 3 sigma of 30 samples
     - -27.2 to +20.5 / -20.9 to +23.8 / -27.5 to +23.4 mV
     -
     -
     - +-80 mV
     - schematic, sub_adc bench over the 30 samples of CI, clean-clone CI run of commit a7d48cc
   * - Input offset, mean and 3 sigma of 30 samples
     - -0.949 to +1.186 mV
     -
     -
     - 0.977 mV
     - schematic, signoff sim offset --corner typical --samples 30
   * - SNDR, 240 kHz, -1 dBFS
     - 59.09 dB
     - 59.45 dB
     - 58.52 dB
     - 54 dB (57 dB stretch)
     - model, model bench at each corner (section 7)
   * - Model code against transistor code, eight DC inputs at typical
     - 1 LSB
     -
     -
     - 2 LSB
     - model and schematic, agreement bench, clean-clone CI run of commit a7d48cc

5 Timing
--------

A conversion takes 12 clock cycles, numbered from the first residue step, and a new conversion starts every 12 cycles (2 us). The following table gives the timing of the outputs.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - Source, run
   * - DOUT changes
     - at the rising CLK edge of cycle 5
     - logic bench
   * - DVALID rises
     - half a cycle after DOUT changes, high for one cycle
     - logic bench
   * - DOUT stable before DVALID rises
     - 83.3 ns (40 ns required)
     - schematic, adc bench at each corner, clean-clone CI run of commit a7d48cc
   * - PD release to the first valid code
     - 1.919 us at slow and typical, 1.917 us at fast (2.0 us limit, 1 us stretch)
     - schematic, wake bench at each corner, clean-clone CI run of commit a7d48cc

PD first turns on the header of the control logic, whose rail is up within a few nanoseconds, and then passes a two-flop synchronizer. The sequencer's reset state is the first tracking cycle, so the first DVALID comes at most 11.5 cycles after release. The logic bench releases PD 1 ns before and after every clock edge and in the middle of each phase, and its longest release to DVALID was 1915.7 ns. The wake stretch of 1 us is out of reach of this sequence, because the synchronizer, one cycle of tracking and the five and a half cycles from the first residue to DVALID already take 1.42 us.

The following plot shows the wake bench at typical on the schematic (signoff sim signoff/ronta.toml wake --corner typical -j 1): PD released 1 ns before a clock edge after a settled sleep, and again 1 ns after an edge after a short sleep, with the input stepped between the ends of full scale 10 ns before each release. That run, made by make datasheet-plots on this build, read 1.919 us to the first code and 4.1 mV of common-mode error at the first residue.

.. image:: plots/wake.png

The control logic is routed by the kit's stock OpenROAD flow (flow/run.sh) at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. The flow places and routes the Yosys netlist that the co-simulation also uses, with no port buffers and a clock tree of buf_1 cells, to keep the leakage low. It routes with no violation, with 42.19 ns of setup slack and 0.136 ns of hold slack (flow bench on the routed and extracted logic, note on the routed logic in the sleep bench).

6 Power
-------

The following table gives the supply current and power. Active power is averaged over the converting cycles from the first residue to DVALID.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source, run
   * - Active power at 500 kS/s, 1.2 V, 27 C, -12 mV input
     - 0.539 mW
     - 1.8 mW
     - schematic, adc bench at typical, clean-clone CI run of commit a7d48cc
   * - Power-down current, clock stopped low, fast 85 C
     - 1.544 uA
     - 3 uA
     - schematic with the routed logic, sleep bench at fast, the same run
   * - Power-down current, clock stopped high, fast 85 C
     - 1.533 uA
     - 3 uA
     - schematic with the routed logic, the same run

In power-down the control logic runs from a rail that a sg13_hv_pmos header (500 um by 0.4 um) cuts, and its 16 outputs pass always-on gates that hold the levels the logic gives in reset. The phase generator stays on VDD. The following table gives the power-down current at fast by block, with the clock stopped low, from the copy of the top level in the sleep bench that has a supply source for each block (the same run).

.. list-table::
   :header-rows: 1

   * - Block
     - Current
   * - residue stage
     - 0.582 uA
   * - phase generator
     - 0.452 uA
   * - bias
     - 0.247 uA
   * - control logic on its cut rail, header and isolation gates
     - 0.117 uA
   * - bootstrap switches, both
     - 0.090 uA
   * - sub-ADC
     - 0.056 uA

With the logic on VDD, the routed logic alone would draw 1.624 uA at fast.

7 Noise and linearity
---------------------

The behavioural model (model/ronta_model.py) takes its parameters from block simulations at the corner being judged, on the current that the bias block gives there: the residue step's gain, reference error, time constant and nulled offset from the residue bench, the loop gain and crossover from the loop bench, the thresholds from the sub-ADC, and the noise from .noise of the op-amp in its amplifying configuration. Capacitor mismatch is drawn from the kit's cmim mismatch model.

ngspice has no periodic noise analysis and its devices are silent in transient, so the thermal noise is an estimate. It is the noise that .noise gives across the sampling pair's Cs over the whole band, with the kT/C of the input sample (2kT/C on 1 pF a side) added, and it is applied to the model as seeded random samples.

The following table gives the model bench at each corner (signoff sim signoff/ronta.toml model --corner CORNER -j 1, block runs on the schematic). SNDR is referred to the tone, and SINAD and ENOB to a full-scale sine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - SNDR
     - 59.03 dB
     - 59.44 dB
     - 58.40 dB
   * - SINAD, full scale
     - 60.03 dB
     - 60.44 dB
     - 59.41 dB
   * - THD
     - -74.2 dB
     - -73.8 dB
     - -76.3 dB
   * - SFDR
     - 74.4 dB
     - 74.0 dB
     - 76.4 dB
   * - ENOB
     - 9.68
     - 9.75
     - 9.58
   * - DNL, largest
     - 0.38 LSB
     - 0.35 LSB
     - 0.31 LSB
   * - INL, largest
     - 0.44 LSB
     - 0.41 LSB
     - 0.37 LSB
   * - Thermal noise at the input, estimate
     - 33.2 nV2
     - 23.8 nV2
     - 56.3 nV2

The noise estimate exceeds the 30 nV2 that the noise budget allows at typical and fast, and noise sets the SNDR at every corner. At slow the block runs gave a loop gain of 61.3 dB, a settling time constant of 5.78 ns over the 62 ns left of the window, a reference error of +0.018%, a nulled offset of 0.022 mV and thresholds of -4.9, +8.8 and +1.0 mV. The slow column comes from the model bench run of make datasheet-plots on this build, and the typical and fast columns from signoff sim signoff/ronta.toml model --corner typical,fast -j 2 on the same build, both with the VCMI reference of the bias block.

The following plots show the model at slow, on the parameters of the model bench run that make datasheet-plots makes on this build (59.44 dB, schematic block runs).

.. image:: plots/spectrum.png

.. image:: plots/linearity.png

8 Layout
--------

The residue stage (op-amp, CMFB, both capacitor pairs, their switches and the output switches) is drawn by layout/residue_stage.py and measures 1075.0 x 222.1 um (0.239 mm2). The 32 cmim units sit in a common-centroid array inside a ring of dummies, with Cs and Cf of each side interleaved on one centroid. The op-amp input pair is a common-centroid quad, and the nulling hold capacitors are matched units at the array edge. It passes the kit's DRC and LVS, and the project's own LU.b and wide-metal checks find no violation. The other blocks are not drawn.

.. image:: plots/residue_stage_layout.png

9 Rows still open
-----------------

signoff/pending lists every row and part not met, with its best figure and reason. The rows missed at this build are the input offset over 30 samples and the wake stretch. At the crossings of the supply and temperature ranges, residue_gain is also missed at 1.08 V and 85 C on the extracted stage, 0.206% with tt and 0.259% with ff transistors, and opamp_gain (64.3 dB) at ff, 1.08 V, 85 C, on the schematic. The whole-IP rows simulate the schematic of the residue stage, because its extraction nearly doubles each whole-IP run and the CI job would leave its CPU budget.
