Ronta residue stage, gain error of full-scale steps
* ==============================================================================
* residue.sp  Residue stage gain error, 70 ns window
* ==============================================================================

.include ../circuits/residue_stage.sp
.include ../circuits/bootstrap_switch.sp
.include ../circuits/bias.sp
.include edge_breakpoints.sp

.param period = 166.667n
.param half   = {period/2}
.param start  = 20n
.param vin1   = 0.24
.param vin2   = -0.24

* Looser tolerances than the project's default, and KLU, keep this run within
* its CPU budget; 10 uV and 0.05% stay far below the 0.1 mV that its rows
* resolve. The 1 Tohm shunt gives the idle pair's floating plates a DC path,
* and 500 iterations a timepoint let the regenerating flops converge, and the
* references when a faulty DAC shorts them at fast.
.option reltol=5e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 itl4=500 klu

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vdd     vdd      0  {vdd}
vrp     vrefp_s  0  {vrefp}
rrp     vrefp_s  vrefp  25
crp     vrefp    0  1n
vrn     vrefn_s  0  {vrefn}
rrn     vrefn_s  vrefn  25
crn     vrefn    0  1n
* VOCM as the ladder's tap; IB and VCMI from the bias block at this corner
vocm    vocm_s   0  {vcm}
rocm    vocm_s   vocm  10k
xcocm   vocm     0  cap_cmim w=25.8u l=25.8u
xbias   pd  ib  vcmi  vdd 0  bias

* Solver breakpoints after every phase edge and after every digit change,
* which comes 5 ns ahead of a phase edge
xbreak  edge_breakpoints first={start} half={half}
xbreakd edge_breakpoints first={start-5n} half={half}

* ------------------------------------------------------------------------------
* Input, through 5 kohm per side and the bootstrap switches
* ------------------------------------------------------------------------------
vinp    vinp_s   0  pwl(0 {vcm+vin1/2} {start+4*period} {vcm+vin1/2} {start+4*period+1n} {vcm+vin2/2})
vinn    vinn_s   0  pwl(0 {vcm-vin1/2} {start+4*period} {vcm-vin1/2} {start+4*period+1n} {vcm-vin2/2})
rinp    vinp_s   vinp  5k
rinn    vinn_s   vinn  5k
xbp     vinp  b1p b2p bfp trk pd vdd 0 bootstrap_switch
xbn     vinn  b1n b2n bfn trk pd vdd 0 bootstrap_switch

* ------------------------------------------------------------------------------
* Bench phases, 70 ns from the rise of a phase to the fall of its early copy
* ------------------------------------------------------------------------------
vp1     p1_s   0  pulse(0 {vdd} {start}      1n 1n 71n {period})
vp1e    p1e_s  0  pulse(0 {vdd} {start}      1n 1n 69n {period})
vp2     p2_s   0  pulse(0 {vdd} {start+half} 1n 1n 71n {period})
vp2e    p2e_s  0  pulse(0 {vdd} {start+half} 1n 1n 69n {period})
xbp1    p1   p1_s   vdd 0 sg13g2_buf_4
xbp1b   p1b  p1     vdd 0 sg13g2_inv_4
xbp1e   p1e  p1e_s  vdd 0 sg13g2_buf_4
xbp2    p2   p2_s   vdd 0 sg13g2_buf_4
xbp2b   p2b  p2     vdd 0 sg13g2_inv_4
xbp2e   p2e  p2e_s  vdd 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Modes, as the phase generator's latches give them
* ------------------------------------------------------------------------------
* Conversion 1 tracks in cycles 0 to 2 and amplifies in 3 and 4, conversion 2
* tracks in 5 to 7 and amplifies in 8 and 9. Outputs are shorted in the first
* tracking cycle and nulled in the other two.
vpd     pd_s    0  pwl(0 {vdd} 10n {vdd} 11n 0)
vtrk    trk_s   0  pwl(0 {vdd} {start+3*period+1n} {vdd} {start+3*period+2n} 0
+                      {start+5*period+1n} 0 {start+5*period+2n} {vdd}
+                      {start+8*period+1n} {vdd} {start+8*period+2n} 0)
vidle   idle_s  0  pwl(0 {vdd} {start+3*period} {vdd} {start+3*period+1n} 0
+                      {start+5*period} 0 {start+5*period+1n} {vdd}
+                      {start+8*period} {vdd} {start+8*period+1n} 0)
vshort  short_s 0  pwl(0 {vdd} {start+period} {vdd} {start+period+1n} 0
+                      {start+5*period} 0 {start+5*period+1n} {vdd}
+                      {start+6*period} {vdd} {start+6*period+1n} 0)
vnull   null_s  0  pwl(0 0 {start+period} 0 {start+period+1n} {vdd}
+                      {start+3*period} {vdd} {start+3*period+1n} 0
+                      {start+6*period} 0 {start+6*period+1n} {vdd}
+                      {start+8*period} {vdd} {start+8*period+1n} 0)
vpre    pre_s   0  pwl(0 {vdd} {start+period} {vdd} {start+period+1n} 0)
xbpd    pd     pd_s     vdd 0 sg13g2_buf_2
xbtrk   trk    trk_s    vdd 0 sg13g2_buf_2
xbpre   preset pre_s    vdd 0 sg13g2_buf_1
xearly  early  p1e p2e  vdd 0 sg13g2_or2_1
xtie    tie    idle_s early  vdd 0 sg13g2_and2_1
xsht    sht    short_s early vdd 0 sg13g2_and2_1
xshtb   shtb   sht      vdd 0 sg13g2_inv_1
xhold   hold   null_s early  vdd 0 sg13g2_and2_1
xholdb  holdb  hold     vdd 0 sg13g2_inv_1

* Digits: step 1 of each conversion takes D = 0, so its output is twice the
* sampled input; steps 2 to 4 take D = +1 in conversion 1 and -1 in conversion 2.
vh      h_s  0  pwl(0 0 {start+3*period+half-5n} 0 {start+3*period+half-4n} {vdd}
+                   {start+8*period-5n} {vdd} {start+8*period-4n} 0)
vl      l_s  0  pwl(0 {vdd} {start+8*period+half-5n} {vdd} {start+8*period+half-4n} 0)
xbh     h    h_s  vdd 0 sg13g2_buf_1
xbl     l    l_s  vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Residue stage
* ------------------------------------------------------------------------------
xdut    outp outn vcmi vocm vrefp vrefn b1p b2p bfp b1n b2n bfn
+       p1 p1b p2 p2b p1e p2e trk hold holdb tie sht shtb preset h l
+       dha dla dhb dlb tga tgb ib pd vdd 0 residue_stage
* comparators and wiring of the sub-ADC on the outputs
xlcp    outp  0  cparasitic c=30f
xlcn    outn  0  cparasitic c=30f
xldha   dha   0  cparasitic c=5f
xldla   dla   0  cparasitic c=5f
xldhb   dhb   0  cparasitic c=5f
xldlb   dlb   0  cparasitic c=5f
xltga   tga   0  cparasitic c=5f
xltgb   tgb   0  cparasitic c=5f


* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
* Each step's input is what the next pair samples at the fall of the early
* phase; step 1 starts from the bottom plates at the sampling instant. The
* error of each step is taken against 2 Vin - D Vref.
.control
save v(vdd) v(tga) v(outp) v(outn) v(b1p) v(b1n) v(vrefp) v(vrefn) i(vdd)
tran 0.5n 1.69u
let half = v(vdd)[0]/2

* Sampling instants and the ends of the first four windows of each conversion
meas tran sample_a when v(tga)=$&half fall=1 td=480n
meas tran sp_a find v(b1p) at=$&sample_a
meas tran sn_a find v(b1n) at=$&sample_a
let s0_a = sp_a - sn_a
meas tran rp1_a find v(outp) at=590.501n
meas tran rn1_a find v(outn) at=590.501n
meas tran vp1_a find v(vrefp) at=590.501n
meas tran vn1_a find v(vrefn) at=590.501n
let r1_a = rp1_a - rn1_a
let vr1_a = vp1_a - vn1_a
meas tran rp2_a find v(outp) at=673.835n
meas tran rn2_a find v(outn) at=673.835n
meas tran vp2_a find v(vrefp) at=673.835n
meas tran vn2_a find v(vrefn) at=673.835n
let r2_a = rp2_a - rn2_a
let vr2_a = vp2_a - vn2_a
meas tran rp3_a find v(outp) at=757.168n
meas tran rn3_a find v(outn) at=757.168n
meas tran vp3_a find v(vrefp) at=757.168n
meas tran vn3_a find v(vrefn) at=757.168n
let r3_a = rp3_a - rn3_a
let vr3_a = vp3_a - vn3_a
meas tran rp4_a find v(outp) at=840.501n
meas tran rn4_a find v(outn) at=840.501n
meas tran vp4_a find v(vrefp) at=840.501n
meas tran vn4_a find v(vrefn) at=840.501n
let r4_a = rp4_a - rn4_a
let vr4_a = vp4_a - vn4_a

meas tran sample_b when v(tga)=$&half fall=1 td=1300n
meas tran sp_b find v(b1p) at=$&sample_b
meas tran sn_b find v(b1n) at=$&sample_b
let s0_b = sp_b - sn_b
meas tran rp1_b find v(outp) at=1423.836n
meas tran rn1_b find v(outn) at=1423.836n
meas tran vp1_b find v(vrefp) at=1423.836n
meas tran vn1_b find v(vrefn) at=1423.836n
let r1_b = rp1_b - rn1_b
let vr1_b = vp1_b - vn1_b
meas tran rp2_b find v(outp) at=1507.170n
meas tran rn2_b find v(outn) at=1507.170n
meas tran vp2_b find v(vrefp) at=1507.170n
meas tran vn2_b find v(vrefn) at=1507.170n
let r2_b = rp2_b - rn2_b
let vr2_b = vp2_b - vn2_b
meas tran rp3_b find v(outp) at=1590.503n
meas tran rn3_b find v(outn) at=1590.503n
meas tran vp3_b find v(vrefp) at=1590.503n
meas tran vn3_b find v(vrefn) at=1590.503n
let r3_b = rp3_b - rn3_b
let vr3_b = vp3_b - vn3_b
meas tran rp4_b find v(outp) at=1673.837n
meas tran rn4_b find v(outn) at=1673.837n
meas tran vp4_b find v(vrefp) at=1673.837n
meas tran vn4_b find v(vrefn) at=1673.837n
let r4_b = rp4_b - rn4_b
let vr4_b = vp4_b - vn4_b
* Digits 0, then +1 in conversion a and -1 in conversion b
let e1_a = r1_a - 2*s0_a
let e2_a = r2_a - (2*r1_a - vr2_a)
let e3_a = r3_a - (2*r2_a - vr3_a)
let e4_a = r4_a - (2*r3_a - vr4_a)
let e1_b = r1_b - 2*s0_b
let e2_b = r2_b - (2*r1_b + vr2_b)
let e3_b = r3_b - (2*r2_b + vr3_b)
let e4_b = r4_b - (2*r3_b + vr4_b)
* Gain error of each step from the two conversions, whose residues have
* opposite signs, so that offset drops out: the difference of the errors over
* the difference of the ideal residues.
let gains = vector(4)
let gains[0] = abs((e1_a - e1_b)/(2*s0_a - 2*s0_b))
let gains[1] = abs((e2_a - e2_b)/((2*r1_a - vr2_a) - (2*r1_b + vr2_b)))
let gains[2] = abs((e3_a - e3_b)/((2*r2_a - vr3_a) - (2*r2_b + vr3_b)))
let gains[3] = abs((e4_a - e4_b)/((2*r3_a - vr4_a) - (2*r3_b + vr4_b)))
let gain_error_pct = 100*vecmax(gains)
let errors = vector(8)
let errors[0] = abs(e1_a)
let errors[1] = abs(e2_a)
let errors[2] = abs(e3_a)
let errors[3] = abs(e4_a)
let errors[4] = abs(e1_b)
let errors[5] = abs(e2_b)
let errors[6] = abs(e3_b)
let errors[7] = abs(e4_b)
let step_error_max_mv = 1000*vecmax(errors)
let step1_gain_pct = 100*gains[0]
let step2_gain_pct = 100*gains[1]
let step3_gain_pct = 100*gains[2]
let step4_gain_pct = 100*gains[3]
meas tran supply avg i(vdd) from=520.001n to=1020.002n
let supply_current_ua = -1e6*supply
print gain_error_pct
print step_error_max_mv
print step1_gain_pct
print step2_gain_pct
print step3_gain_pct
print step4_gain_pct
print supply_current_ua
rusage time
.endc

.end
