Ronta op-amp offset nulling testbench
* ==============================================================================
* nulling.sp  Residual op-amp offset after nulling and hold release
* ==============================================================================

.include ../circuits/opamp.sp
.include ../circuits/cmfb.sp
.include ../circuits/bias.sp

.param period = 166.67n
.param gap    = 8n

* ------------------------------------------------------------------------------
* Supplies, VCMI and VOCM
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vsup     vdd      vdda     0
Xbias    0        ib       biasvcmi vdd   0     bias    ; the op-amp's current at this corner

Ecmi     cmi_s    0        biasvcmi 0  1                     ; VCMI as the bias block gives it
Rcmi     cmi_s    vcmi     2k
Ccmi     vcmi     0        5p
Vocm     ocm_s    0        {vcm}
Rocm     ocm_s    vocm     10k
Cocm     vocm     0        1p

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* PRESET ends at 200 ns. HOLD falls at 1.5 us, and the input ties open 20 ns
* later, which closes the measuring loop through Cm.

Vp1      p1_s     0        pulse(0 {vdd} 4n 1n 1n {period/2-gap-1n} {period})
Vp1b     p1b_s    0        pulse({vdd} 0 4n 1n 1n {period/2-gap-1n} {period})
Vp2      p2_s     0        pulse(0 {vdd} {4n+period/2} 1n 1n {period/2-gap-1n} {period})
Vp2b     p2b_s    0        pulse({vdd} 0 {4n+period/2} 1n 1n {period/2-gap-1n} {period})
Vpre     pre_s    0        pwl(0 {vdd} 200n {vdd} 201n 0)
Vpreb    preb_s   0        pwl(0 0 200n 0 201n {vdd})
Vhold    hold_s   0        pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
Vholdb   holdb_s  0        pwl(0 0 1.5u 0 1.501u {vdd})
Vtie     tie_s    0        pwl(0 {vdd} 1.52u {vdd} 1.521u 0)
Rp1      p1_s     p1       50
Rp1b     p1b_s    p1b      50
Rp2      p2_s     p2       50
Rp2b     p2b_s    p2b      50
Rpre     pre_s    pre      50
Rpreb    preb_s   preb     50
Rhold    hold_s   hold     50
Rholdb   holdb_s  holdb    50
Rtie     tie_s    tie      50

* ------------------------------------------------------------------------------
* Op-amp, CMFB and loads
* ------------------------------------------------------------------------------

Xop      inp   inn   outp  outn  cmc   cref  hold  holdb ib    0   vdda 0     opamp
Xcmfb    outp  outn  cmc   vocm  cref  p1    p1b   p2    p2b   pre preb vdda  0  cmfb

* Input ties to VCMI
Xmtp      inp      tie      vcmi     0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
Xmtn      inn      tie      vcmi     0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
Xwsp      inp      0        cparasitic c=10f
Xwsn      inn      0        cparasitic c=10f

* Measuring loop, four units from each output to the opposite input
Xcmp0     inn      outp     cap_cmim w=9.08u l=9.08u
Xcmp1     inn      outp     cap_cmim w=9.08u l=9.08u
Xcmp2     inn      outp     cap_cmim w=9.08u l=9.08u
Xcmp3     inn      outp     cap_cmim w=9.08u l=9.08u
Xcmn0     inp      outn     cap_cmim w=9.08u l=9.08u
Xcmn1     inp      outn     cap_cmim w=9.08u l=9.08u
Xcmn2     inp      outn     cap_cmim w=9.08u l=9.08u
Xcmn3     inp      outn     cap_cmim w=9.08u l=9.08u

* Sampling pair, OUTP side
Xcsp0     tsp      bsp      cap_cmim w=9.08u l=9.08u
Xcsp1     tsp      bsp      cap_cmim w=9.08u l=9.08u
Xcsp2     tsp      bsp      cap_cmim w=9.08u l=9.08u
Xcsp3     tsp      bsp      cap_cmim w=9.08u l=9.08u
Xcsp4     tsp      bsp      cap_cmim w=9.08u l=9.08u
Xcsp5     tsp      bsp      cap_cmim w=9.08u l=9.08u
Xcsp6     tsp      bsp      cap_cmim w=9.08u l=9.08u
Xcsp7     tsp      bsp      cap_cmim w=9.08u l=9.08u
Xmspn     bsp      vdda     outp     0     sg13_lv_nmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmspp     bsp      0        outp     vdda  sg13_lv_pmos w=32u   l=0.13u ng=8  ad=6.68p   as=6.68p   pd=39.3u   ps=39.3u
Xmksp     tsp      vdda     vcmi     0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Sampling pair, OUTN side
Xcsn0     tsn      bsn      cap_cmim w=9.08u l=9.08u
Xcsn1     tsn      bsn      cap_cmim w=9.08u l=9.08u
Xcsn2     tsn      bsn      cap_cmim w=9.08u l=9.08u
Xcsn3     tsn      bsn      cap_cmim w=9.08u l=9.08u
Xcsn4     tsn      bsn      cap_cmim w=9.08u l=9.08u
Xcsn5     tsn      bsn      cap_cmim w=9.08u l=9.08u
Xcsn6     tsn      bsn      cap_cmim w=9.08u l=9.08u
Xcsn7     tsn      bsn      cap_cmim w=9.08u l=9.08u
Xmsnn     bsn      vdda     outn     0     sg13_lv_nmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmsnp     bsn      0        outn     vdda  sg13_lv_pmos w=32u   l=0.13u ng=8  ad=6.68p   as=6.68p   pd=39.3u   ps=39.3u
Xmksn     tsn      vdda     vcmi     0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Comparator inputs, mux and wiring
Xwop      outp     0        cparasitic c=60f
Xwon      outn     0        cparasitic c=60f

* ==============================================================================
* Analysis
* ==============================================================================
* A 5 mV threshold shift of the INP input device is the imbalance, so the
* residual printed is what nulling leaves of 5 mV.

.control
save v(inp) v(inn) v(outp) v(outn) v(vocm)
alter @n.xop.xm1p.nsg13_lv_pmos[delvto] = 5m
tran 0.2n 1.8u
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2
let vid = v(inp) - v(inn)
meas tran vnull avg vod from=1.40u to=1.49u
meas tran vcm avg voc from=1.40u to=1.49u
meas tran vres avg vid from=1.70u to=1.80u
let resmv = abs(vres)*1e3
let nullmv = vnull*1e3
let cmerr = (vcm - v(vocm)[0])*1e3
echo "nulling_output_mv = $&nullmv"
echo "output_cm_error_mv = $&cmerr"
echo "residual_offset_mv = $&resmv"
rusage time
.endc

.end
