* ==============================================================================
* cap_pair.sp  Residue capacitor pair with switches and digit latch
* ==============================================================================

.include output_switch.sp

.subckt cap_pair SUMP SUMN OUTP OUTN VCMI VREFP VREFN B1P B2P BFP B1N B2N BFN
+ PS PA PSE TRK H L DH DL TG PD VDD VSS

* ------------------------------------------------------------------------------
* Capacitors, top plates (PLUS) on the summing side
* ------------------------------------------------------------------------------
* Cs is split into halves B1 and B2, so that a zero digit puts one half on each
* reference and no DAC switch sits at mid-rail.
xcs1p_a  TP  B1P  cap_cmim w=9.08u l=9.08u      ; 125 fF unit
xcs1p_b  TP  B1P  cap_cmim w=9.08u l=9.08u
xcs2p_a  TP  B2P  cap_cmim w=9.08u l=9.08u
xcs2p_b  TP  B2P  cap_cmim w=9.08u l=9.08u
xcfp_a   TP  BFP  cap_cmim w=9.08u l=9.08u
xcfp_b   TP  BFP  cap_cmim w=9.08u l=9.08u
xcfp_c   TP  BFP  cap_cmim w=9.08u l=9.08u
xcfp_d   TP  BFP  cap_cmim w=9.08u l=9.08u
xcs1n_a  TN  B1N  cap_cmim w=9.08u l=9.08u
xcs1n_b  TN  B1N  cap_cmim w=9.08u l=9.08u
xcs2n_a  TN  B2N  cap_cmim w=9.08u l=9.08u
xcs2n_b  TN  B2N  cap_cmim w=9.08u l=9.08u
xcfn_a   TN  BFN  cap_cmim w=9.08u l=9.08u
xcfn_b   TN  BFN  cap_cmim w=9.08u l=9.08u
xcfn_c   TN  BFN  cap_cmim w=9.08u l=9.08u
xcfn_d   TN  BFN  cap_cmim w=9.08u l=9.08u

* ------------------------------------------------------------------------------
* Top-plate switches at VCMI
* ------------------------------------------------------------------------------
* Both top plates sit at VCMI when they open, so their charge does not depend
* on the signal.
xtcp  TP  TG    VCMI  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; 400 ohm, 1 pF settles in 0.4 ns; small for little charge
xtcn  TN  TG    VCMI  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtsp  TP  amp   SUMP  VSS  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; in the feedback path, pole above 2 GHz
xtsn  TN  amp   SUMN  VSS  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ------------------------------------------------------------------------------
* Bottom plates to the op-amp output
* ------------------------------------------------------------------------------
* Bootstrapped NMOS switches, since a transmission gate at 1.08 V can leave both
* devices in weak inversion near mid-rail. Cf stays on the output from sampling
* into amplifying, and leaves it only while the pair tracks the input. Its two
* switches in parallel match Cf, which is twice a Cs half.
xosp   OUTP  B1P  B2P  samp  PD  VDD  VSS  output_switch
xofp   OUTP  BFP  BFP  trkb  PD  VDD  VSS  output_switch
xosn   OUTN  B1N  B2N  samp  PD  VDD  VSS  output_switch
xofn   OUTN  BFN  BFN  trkb  PD  VDD  VSS  output_switch

* ------------------------------------------------------------------------------
* Reference switches
* ------------------------------------------------------------------------------
* PMOS to VREFP and NMOS to VREFN, each 0.8 V or more of VGS at 1.08 V.
xr1pp  B1P  g1p    VREFP  VDD  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; 250 fF in 0.2 ns
xr1pn  B1P  g2n    VREFN  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xr2pp  B2P  g3p    VREFP  VDD  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xr2pn  B2P  g4n    VREFN  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xr1np  B1N  g2p    VREFP  VDD  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xr1nn  B1N  g1n    VREFN  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xr2np  B2N  g4p    VREFP  VDD  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xr2nn  B2N  g3n    VREFN  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ------------------------------------------------------------------------------
* Digit latch
* ------------------------------------------------------------------------------
* The digit is taken at the rise of the amplifying phase, after the strobe has
* resolved, and held for a whole cycle for the DAC and the logic.
xpdb   pdb   PD          VDD VSS sg13g2_inv_1
xdh    DH    PA   H  pdb VDD VSS sg13g2_dfrbpq_1
xdl    DL    PA   L  pdb VDD VSS sg13g2_dfrbpq_1
xup    nup   DH   DL     VDD VSS sg13g2_nand2_1
xdown  ndown DH   DL     VDD VSS sg13g2_or2_1
xupb   up    nup         VDD VSS sg13g2_inv_1
xdownb down  ndown       VDD VSS sg13g2_inv_1

* ------------------------------------------------------------------------------
* Phase gating
* ------------------------------------------------------------------------------
* The DAC waits for the latch, so the amplify enable is delayed by a delay cell.
* The sampling enable is delayed too, so that the output switches of this pair
* open only after the other pair's summing switches have opened. Their turn-off
* kick otherwise reached the summing nodes and left about 1 mV in the direction
* of the digit on every later step.
xtrkb  trkb  TRK         VDD VSS sg13g2_inv_2
xtrkd  trkd  trkb        VDD VSS sg13g2_inv_2
xpad   pad   PA          VDD VSS sg13g2_dlygate4sd1_1
xamp   amp   pad  trkb   VDD VSS sg13g2_and2_2
xpsd   psd   PS          VDD VSS sg13g2_dlygate4sd3_1
xsampb sampb psd  trkb   VDD VSS sg13g2_nand2_2
xsamp  samp  sampb       VDD VSS sg13g2_inv_2
xtg    TG    PSE         VDD VSS sg13g2_buf_2

xg1p   g1p   amp  ndown  VDD VSS sg13g2_nand2_1
xg1n   g1n   g1p         VDD VSS sg13g2_inv_1
xg2p   g2p   amp  down   VDD VSS sg13g2_nand2_1
xg2n   g2n   g2p         VDD VSS sg13g2_inv_1
xg3p   g3p   amp  up     VDD VSS sg13g2_nand2_1
xg3n   g3n   g3p         VDD VSS sg13g2_inv_1
xg4p   g4p   amp  nup    VDD VSS sg13g2_nand2_1
xg4n   g4n   g4p         VDD VSS sg13g2_inv_1

.ends cap_pair
