Ronta residue stage offset after nulling, pair B's digit at +1 and -1
* ==============================================================================
* offset.sp  Nulled offset of the residue stage, one step each
* ==============================================================================

.include ../circuits/residue_stage.sp
.include ../circuits/bootstrap_switch.sp
.include ../circuits/bias.sp
.include edge_breakpoints.sp

.param period = 166.667n
.param half   = {period/2}
.param start  = 20n
.param imbalance_mv = 0

* Looser tolerances than the project's default, and KLU, keep this run within
* its CPU budget. At reltol 5e-4 a mismatch sample's input offset can read
* 0.1 mV away from its value at 1e-4, which costs a quarter more CPU time.
* The 1 Tohm shunt gives the idle pair's floating plates a DC path, and 100
* iterations a timepoint let the regenerating flops converge.
.option reltol=5e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 itl4=100 klu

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
* which comes 5 ns ahead of a phase edge or 6 ns after one
xbreak  edge_breakpoints first={start} half={half}
xbreakd edge_breakpoints first={start-5n} half={half}

* Every other ramp of the bench's sources gets breakpoints every 0.25 ns as
* well: the release of PD, the fall of TRK, the later digit change and the
* falls of the phases and their early copies. A step that had grown to 0.2 ns
* and more across one of these ramps was rejected, and every shorter step
* failed down to 6e-22 s.
vbrpd    brpd     0  pwl(0 0 10n 0 10.25n 1 10.5n 0 10.75n 1 11n 0)
vbrtrk   brtrk    0  pulse(0 1 {start+1n}  0.25n 0.25n 0.25n {half})
vbrdigit brdigit  0  pulse(0 1 {start+6n}  0.25n 0.25n 0.25n {half})
vbrearly brearly  0  pulse(0 1 {start+70n} 0.25n 0.25n 0.25n {half})
vbrfall  brfall   0  pulse(0 1 {start+72n} 0.25n 0.25n 0.25n {half})
rbrpd    brpd     0  1k
rbrtrk   brtrk    0  1k
rbrdigit brdigit  0  1k
rbrearly brearly  0  1k
rbrfall  brfall   0  1k

* ------------------------------------------------------------------------------
* Input at zero, through 5 kohm per side and the bootstrap switches
* ------------------------------------------------------------------------------
vinp    vinp_s   0  {vcm}
vinn    vinn_s   0  {vcm}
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
* Each conversion shorts the outputs in its first tracking cycle, nulls in the
* next two and takes one residue step, so conversion a amplifies in cycle 3
* and conversion b in cycle 7.
vpd     pd_s    0  pwl(0 {vdd} 10n {vdd} 11n 0)
vtrk    trk_s   0  pwl(0 {vdd} {start+3*period+1n} {vdd} {start+3*period+2n} 0
+                      {start+4*period+1n} 0 {start+4*period+2n} {vdd}
+                      {start+7*period+1n} {vdd} {start+7*period+2n} 0)
vidle   idle_s  0  pwl(0 {vdd} {start+3*period} {vdd} {start+3*period+1n} 0
+                      {start+4*period} 0 {start+4*period+1n} {vdd}
+                      {start+7*period} {vdd} {start+7*period+1n} 0)
vshort  short_s 0  pwl(0 {vdd} {start+period} {vdd} {start+period+1n} 0
+                      {start+4*period} 0 {start+4*period+1n} {vdd}
+                      {start+5*period} {vdd} {start+5*period+1n} 0)
vnull   null_s  0  pwl(0 0 {start+period} 0 {start+period+1n} {vdd}
+                      {start+3*period} {vdd} {start+3*period+1n} 0
+                      {start+5*period} 0 {start+5*period+1n} {vdd}
+                      {start+7*period} {vdd} {start+7*period+1n} 0)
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

* Digits: pair B latches +1 through the nulling of conversion a and -1
* through that of conversion b, and pair A takes D = 0 for each step. An idle
* pair B must hold its references off whatever it latches.
vh      h_s  0  pwl(0 {vdd} {start+3*period-5n} {vdd} {start+3*period-4n} 0)
vl      l_s  0  pwl(0 {vdd} {start+3*period+half+6n} {vdd} {start+3*period+half+7n} 0
+                   {start+7*period-5n} 0 {start+7*period-4n} {vdd})
xbh     h    h_s  vdd 0 sg13g2_buf_1
xbl     l    l_s  vdd 0 sg13g2_buf_1

* Op-amp imbalance for the nulling row, set on one input device below
vimb    imbalance  0  {imbalance_mv}
rimb    imbalance  0  1meg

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
save v(vdd) v(tga) v(outp) v(outn) v(b1p) v(b1n)

* A threshold shift on one input device imposes the imbalance, which the
* nulling cycles must remove; without one the device keeps its own draw.
let imbalance = @vimb[dc]/1000
if imbalance ne 0
  alter @n.xdut.xop.xm1p.nsg13_lv_pmos[delvto] = $&imbalance
end

* The operating point comes from a 1 us transient that starts with every node
* at 0 V, as at power-on. In power-down the plates and the op-amp inputs have
* no DC path but leakage, and the output switches' boost nodes none until their
* gates have settled, so gmin and source stepping failed in some samples.
optran 0 0 0 1n 1u 0
tran 0.5n 1.26u
let half = v(vdd)[0]/2

* Sampling instants and the ends of the two step windows
meas tran sample_a when v(tga)=$&half fall=1 td=480n
meas tran sp_a find v(b1p) at=$&sample_a
meas tran sn_a find v(b1n) at=$&sample_a
meas tran rp_a find v(outp) at=590.501n
meas tran rn_a find v(outn) at=590.501n
meas tran sample_b when v(tga)=$&half fall=1 td=1140n
meas tran sp_b find v(b1p) at=$&sample_b
meas tran sn_b find v(b1n) at=$&sample_b
meas tran rp_b find v(outp) at=1257.169n
meas tran rn_b find v(outn) at=1257.169n

* Step error against twice the sampled input, which is the converter's
* input-referred offset; the op-amp's own is half of it.
let error_a = (rp_a - rn_a) - 2*(sp_a - sn_a)
let error_b = (rp_b - rn_b) - 2*(sp_b - sn_b)
let input_offset_mv = 1000*(error_a + error_b)/2
let opamp_offset_mv = input_offset_mv/2
let digit_shift_mv = 1000*(error_a - error_b)
print input_offset_mv
print opamp_offset_mv
print digit_shift_mv
rusage time
.endc

.end
