* ==============================================================================
* residue_stage.sp  Op-amp, CMFB and the two capacitor pairs
* ==============================================================================

.include opamp.sp
.include cmfb.sp
.include cap_pair.sp

.subckt residue_stage OUTP OUTN VCMI VOCM VREFP VREFN B1PA B2PA BFPA B1NA B2NA BFNA
+ P1 P1B P2 P2B P1E P2E TRK HOLD HOLDB TIE SHT SHTB PRESET H L DHA DLA DHB DLB TGA TGB
+ IB PD VDD VSS

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
* The P-side capacitors close their loop through INN, so the pairs see the
* op-amp inputs crossed.
xop    INP INN OUTP OUTN cmc cmref HOLD HOLDB IB PD VDD VSS opamp
xcm    OUTP OUTN cmc VOCM cmref P1 P1B P2 P2B PRESET presetb VDD VSS cmfb
xpre   presetb PRESET VDD VSS sg13g2_inv_1

* ------------------------------------------------------------------------------
* Capacitor pairs
* ------------------------------------------------------------------------------
* Pair A amplifies in P1 and samples in P2, pair B the other way round; only
* pair A tracks the input, through the bootstrap switches on its bottom plates.
* Pair B idles on TRK as well. Were its TRK tied low, it would latch the
* comparators' decisions on the input in the nulling cycles and kick its
* references into the tied summing nodes, so the held offset would follow the
* input's first digit.
xpa    INN INP OUTP OUTN VCMI VREFP VREFN B1PA B2PA BFPA B1NA B2NA BFNA
+      P2 P1 P2E TRK H L DHA DLA TGA PD VDD VSS cap_pair
xpb    INN INP OUTP OUTN VCMI VREFP VREFN b1pb b2pb bfpb b1nb b2nb bfnb
+      P1 P2 P1E TRK H L DHB DLB TGB PD VDD VSS cap_pair

* ------------------------------------------------------------------------------
* Idle switches
* ------------------------------------------------------------------------------
* While the op-amp is idle its inputs are tied to VCMI, and until nulling
* starts its outputs are shorted.
xtip   INP   TIE  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; only the op-amp input capacitance to charge
xtin   INN   TIE  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshn   OUTP  SHT  OUTN  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; a few kohm is enough to equalize in a phase
xshp   OUTP  SHTB OUTN  VDD  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends residue_stage
