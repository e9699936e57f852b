Ronta residue stage loop-gain testbench
* ==============================================================================
* loop.sp  Loop gain of the amplifying residue stage and nulling loop
* ==============================================================================

.include ../circuits/opamp.sp
.include ../circuits/cmfb.sp
.include ../circuits/bias.sp

* VCMI is read from the bias block at this corner before the analyses; the
* value here only seeds that first operating point.
.param vcmi = 0.25

* The two configurations in one matrix need more Newton steps than the default.
.option itl1=1000

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vsupa    vdd      vdda     0
Vsupn    vdd      vddn     0

Vrefp    refp_s   0        {vrefp}
Rrefp    refp_s   refp     25
Crefp    refp     0        1n
Vrefn    refn_s   0        {vrefn}
Rrefn    refn_s   refn     25
Crefn    refn     0        1n

* Each configuration has its own VCMI and VOCM, so that the two do not couple.
Vcmia    cmia_s   0        {vcmi}
Rcmia    cmia_s   vcmia    2k
Ccmia    vcmia    0        5p
Vocma    ocma_s   0        {vcm}
Rocma    ocma_s   vocma    10k
Cocma    vocma    0        1p

Vcmin    cmin_s   0        {vcmi}
Rcmin    cmin_s   vcmin    2k
Ccmin    vcmin    0        5p
Vocmn    ocmn_s   0        {vcm}
Rocmn    ocmn_s   vocmn    10k
Cocmn    vocmn    0        1p

* Each op-amp takes its current from a bias block at this corner, on the
* main supply so that the op-amp's own current is read alone.
Xbiasa   0        iba      biasvcmia vdd   0     bias
Xbiasn   0        ibn      biasvcmin vdd   0     bias

* ==============================================================================
* Amplifying configuration
* ==============================================================================
* Pair A amplifies with D = +1 (Cs bottoms on the references, Cf bottoms on
* the outputs) and pair B samples the outputs onto VCMI. The Cf of the OUTP
* side returns to INN. The switches are estimates of the cap_pair switches at
* 1 kOhm.

Xopa     inpa  inna  opxa  onxa  cmca  crefa 0     vdda  iba   0     vdda  0     opamp
Xcmfba   outpa outna cmca  vocma crefa vdda  0     0     vdda  0     vdda  vdda  0  cmfb

* Loop probes
Vprpa    opxa     outpa    dc 0 ac 0
Vprna    onxa     outna    dc 0 ac 0
Iprpa    0        outpa    dc 0 ac 0
Iprna    0        outna    dc 0 ac 0

* Input current probes
Vinpa    sumna    inpa     0
Vinna    sumpa    inna     0

* DC fixtures
* The summing nodes, CMC and the hold capacitors keep their levels by charge,
* so each gets a 1 GH inductor, open from 1 kHz on, to the level that charge
* gives it. A summing node sits at its output less VOCM - VCMI, CMC at
* CMREF - VOCM + CM(out) as the refresh capacitors keep it, and the hold
* capacitors at VOCM. Vfixpa also moves the output for the large-signal
* gain, and Efixna mirrors it on the other side.
Lsumpa   sumpa    fixpa    1e9
Lsumna   sumna    fixna    1e9
Vfixpa   fixpa    outpa    {vcmi - vcm}
Efixna   fixna    outna    vol='2*(vcmi - vcm) - v(fixpa) + v(outpa)'
Lcmca    cmca     cmcxa    1e9
Ecmca    cmcxa    0        vol='v(crefa) - v(vocma) + (v(outpa) + v(outna))/2'
Lauxpa   xopa.auxp vocma   1e9
Lauxna   xopa.auxn vocma   1e9

* Pair A, OUTP side
Xcsap0    tapp     bsap     cap_cmim w=9.08u l=9.08u
Xcsap1    tapp     bsap     cap_cmim w=9.08u l=9.08u
Xcsap2    tapp     bsap     cap_cmim w=9.08u l=9.08u
Xcsap3    tapp     bsap     cap_cmim w=9.08u l=9.08u
Xcfap0    tapp     bfap     cap_cmim w=9.08u l=9.08u
Xcfap1    tapp     bfap     cap_cmim w=9.08u l=9.08u
Xcfap2    tapp     bfap     cap_cmim w=9.08u l=9.08u
Xcfap3    tapp     bfap     cap_cmim w=9.08u l=9.08u
Xmdapn    bsap     vdda     refp     0     sg13_lv_nmos w=8u    l=0.13u ng=2  ad=2.12p   as=2.12p   pd=13.1u   ps=13.1u
Xmdapp    bsap     0        refp     vdda  sg13_lv_pmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmfapn    bfap     vdda     outpa    0     sg13_lv_nmos w=8u    l=0.13u ng=2  ad=2.12p   as=2.12p   pd=13.1u   ps=13.1u
Xmfapp    bfap     0        outpa    vdda  sg13_lv_pmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmtap     tapp     vdda     sumpa    0     sg13_lv_nmos w=4u    l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
Xmkap     tapp     0        vcmia    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Pair A, OUTN side
Xcsan0    tapn     bsan     cap_cmim w=9.08u l=9.08u
Xcsan1    tapn     bsan     cap_cmim w=9.08u l=9.08u
Xcsan2    tapn     bsan     cap_cmim w=9.08u l=9.08u
Xcsan3    tapn     bsan     cap_cmim w=9.08u l=9.08u
Xcfan0    tapn     bfan     cap_cmim w=9.08u l=9.08u
Xcfan1    tapn     bfan     cap_cmim w=9.08u l=9.08u
Xcfan2    tapn     bfan     cap_cmim w=9.08u l=9.08u
Xcfan3    tapn     bfan     cap_cmim w=9.08u l=9.08u
Xmdann    bsan     vdda     refn     0     sg13_lv_nmos w=8u    l=0.13u ng=2  ad=2.12p   as=2.12p   pd=13.1u   ps=13.1u
Xmdanp    bsan     0        refn     vdda  sg13_lv_pmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmfann    bfan     vdda     outna    0     sg13_lv_nmos w=8u    l=0.13u ng=2  ad=2.12p   as=2.12p   pd=13.1u   ps=13.1u
Xmfanp    bfan     0        outna    vdda  sg13_lv_pmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmtan     tapn     vdda     sumna    0     sg13_lv_nmos w=4u    l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
Xmkan     tapn     0        vcmia    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Pair B sampling, OUTP side
Xcsbp0    tbpp     bsbp     cap_cmim w=9.08u l=9.08u
Xcsbp1    tbpp     bsbp     cap_cmim w=9.08u l=9.08u
Xcsbp2    tbpp     bsbp     cap_cmim w=9.08u l=9.08u
Xcsbp3    tbpp     bsbp     cap_cmim w=9.08u l=9.08u
Xcfbp0    tbpp     bfbp     cap_cmim w=9.08u l=9.08u
Xcfbp1    tbpp     bfbp     cap_cmim w=9.08u l=9.08u
Xcfbp2    tbpp     bfbp     cap_cmim w=9.08u l=9.08u
Xcfbp3    tbpp     bfbp     cap_cmim w=9.08u l=9.08u
Xmsbpn    bsbp     vdda     outpa    0     sg13_lv_nmos w=8u    l=0.13u ng=2  ad=2.12p   as=2.12p   pd=13.1u   ps=13.1u
Xmsbpp    bsbp     0        outpa    vdda  sg13_lv_pmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmfbpn    bfbp     vdda     outpa    0     sg13_lv_nmos w=8u    l=0.13u ng=2  ad=2.12p   as=2.12p   pd=13.1u   ps=13.1u
Xmfbpp    bfbp     0        outpa    vdda  sg13_lv_pmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmtbp     tbpp     0        sumpa    0     sg13_lv_nmos w=4u    l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
Xmkbp     tbpp     vdda     vcmia    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Pair B sampling, OUTN side
Xcsbn0    tbpn     bsbn     cap_cmim w=9.08u l=9.08u
Xcsbn1    tbpn     bsbn     cap_cmim w=9.08u l=9.08u
Xcsbn2    tbpn     bsbn     cap_cmim w=9.08u l=9.08u
Xcsbn3    tbpn     bsbn     cap_cmim w=9.08u l=9.08u
Xcfbn0    tbpn     bfbn     cap_cmim w=9.08u l=9.08u
Xcfbn1    tbpn     bfbn     cap_cmim w=9.08u l=9.08u
Xcfbn2    tbpn     bfbn     cap_cmim w=9.08u l=9.08u
Xcfbn3    tbpn     bfbn     cap_cmim w=9.08u l=9.08u
Xmsbnn    bsbn     vdda     outna    0     sg13_lv_nmos w=8u    l=0.13u ng=2  ad=2.12p   as=2.12p   pd=13.1u   ps=13.1u
Xmsbnp    bsbn     0        outna    vdda  sg13_lv_pmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmfbnn    bfbn     vdda     outna    0     sg13_lv_nmos w=8u    l=0.13u ng=2  ad=2.12p   as=2.12p   pd=13.1u   ps=13.1u
Xmfbnp    bfbn     0        outna    vdda  sg13_lv_pmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmtbn     tbpn     0        sumna    0     sg13_lv_nmos w=4u    l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
Xmkbn     tbpn     vdda     vcmia    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Input tie switches, open
Xmipa     sumpa    0        vcmia    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
Xmina     sumna    0        vcmia    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Comparator inputs, mux and wiring
Xwsppa    sumpa    0        cparasitic c=10f
Xwsnna    sumna    0        cparasitic c=10f
Xwoppa    outpa    0        cparasitic c=60f
Xwonna    outna    0        cparasitic c=60f

* ==============================================================================
* Nulling configuration
* ==============================================================================
* Inputs tied to VCMI, HOLD high, both pairs off the op-amp inputs and the
* sampling pair on the outputs. The loop is opened inside the hold switches.
* A series source v there is the current g * v across the switch, with g the
* switch conductance, which the current-injection run gives at 1 kHz.

Xopn     inpn  innn  outpn outnn cmcn  crefn vddn  0     ibn   0     vddn  0     opamp
Xcmfbn   outpn outnn cmcn  vocmn crefn vddn  0     0     vddn  0     vddn  vddn  0  cmfb

* Loop probes
Ivnp     xopn.auxp outpn   dc 0 ac 0
Ivnn     xopn.auxn outnn   dc 0 ac 0
Iinp     0        xopn.auxp dc 0 ac 0
Iinn     0        xopn.auxn dc 0 ac 0

* DC fixture
Lcmcn    cmcn     cmcxn    1e9
Ecmcn    cmcxn    0        vol='v(crefn) - v(vocmn) + (v(outpn) + v(outnn))/2'

* Input ties and open pair switches
Xmipn     inpn     vddn     vcmin    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
Xminn     innn     vddn     vcmin    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
Xmtpn     vcmin    0        inpn     0     sg13_lv_nmos w=4u    l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
Xmtnn     vcmin    0        innn     0     sg13_lv_nmos w=4u    l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u

* Wiring
Xwspn     inpn     0        cparasitic c=10f
Xwsnn     innn     0        cparasitic c=10f

* Sampling pair, OUTP side
Xcspn0    tbnp     bsnp     cap_cmim w=9.08u l=9.08u
Xcspn1    tbnp     bsnp     cap_cmim w=9.08u l=9.08u
Xcspn2    tbnp     bsnp     cap_cmim w=9.08u l=9.08u
Xcspn3    tbnp     bsnp     cap_cmim w=9.08u l=9.08u
Xcfpn0    tbnp     bsnp     cap_cmim w=9.08u l=9.08u
Xcfpn1    tbnp     bsnp     cap_cmim w=9.08u l=9.08u
Xcfpn2    tbnp     bsnp     cap_cmim w=9.08u l=9.08u
Xcfpn3    tbnp     bsnp     cap_cmim w=9.08u l=9.08u
Xmsnpn    bsnp     vddn     outpn    0     sg13_lv_nmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmsnpp    bsnp     0        outpn    vddn  sg13_lv_pmos w=32u   l=0.13u ng=8  ad=6.68p   as=6.68p   pd=39.3u   ps=39.3u
Xmknp     tbnp     vddn     vcmin    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Sampling pair, OUTN side
Xcsnn0    tbnn     bsnn     cap_cmim w=9.08u l=9.08u
Xcsnn1    tbnn     bsnn     cap_cmim w=9.08u l=9.08u
Xcsnn2    tbnn     bsnn     cap_cmim w=9.08u l=9.08u
Xcsnn3    tbnn     bsnn     cap_cmim w=9.08u l=9.08u
Xcfnn0    tbnn     bsnn     cap_cmim w=9.08u l=9.08u
Xcfnn1    tbnn     bsnn     cap_cmim w=9.08u l=9.08u
Xcfnn2    tbnn     bsnn     cap_cmim w=9.08u l=9.08u
Xcfnn3    tbnn     bsnn     cap_cmim w=9.08u l=9.08u
Xmsnnn    bsnn     vddn     outnn    0     sg13_lv_nmos w=16u   l=0.13u ng=4  ad=3.64p   as=3.64p   pd=21.8u   ps=21.8u
Xmsnnp    bsnn     0        outnn    vddn  sg13_lv_pmos w=32u   l=0.13u ng=8  ad=6.68p   as=6.68p   pd=39.3u   ps=39.3u
Xmknn     tbnn     vddn     vcmin    0     sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Comparator inputs, mux and wiring
Xwopn     outpn    0        cparasitic c=60f
Xwonn     outnn    0        cparasitic c=60f

* ==============================================================================
* Analyses
* ==============================================================================

.control
set fstart = 1k
set fstop  = 2g

* ------------------------------------------------------------------------------
* VCMI from the bias block
* ------------------------------------------------------------------------------
op
let vcmi_bias = v(biasvcmia)
echo "vcmi_v = $&vcmi_bias"
alterparam vcmi = $&vcmi_bias
reset

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let supply = i(vsupa)*1e6
let cmerr = ((v(outpa) + v(outna))/2 - v(vocma))*1e3
let vodz = v(outpa) - v(outna)
let vidz = v(inpa) - v(inna)
let vfix = v(fixpa) - v(outpa)
set vodz = "$&vodz"
set vidz = "$&vidz"
set vfix = "$&vfix"
echo "supply_current_ua = $&supply"
echo "output_cm_error_mv = $&cmerr"

* ------------------------------------------------------------------------------
* Differential injections
* ------------------------------------------------------------------------------
alter vprpa acmag = 1
alter vprna acmag = 1
alter vprna acphase = 180
alter ivnp acmag = 1
alter ivnn acmag = 1
alter ivnn acphase = 180
ac dec 20 $fstart $fstop
let vx = (v(opxa) - v(onxa))/2
let vy = (v(outpa) - v(outna))/2
let vin = (v(inpa) - v(inna))/2
let iin = (i(vinpa) - i(vinna))/2
let nvy = (v(xopn.auxp) - v(xopn.auxn))/2
set dv = $curplot

alter vprpa acmag = 0
alter vprna acmag = 0
alter ivnp acmag = 0
alter ivnn acmag = 0
alter iprpa acmag = 1
alter iprna acmag = 1
alter iprna acphase = 180
alter iinp acmag = 1
alter iinn acmag = 1
alter iinn acphase = 180
ac dec 20 $fstart $fstop
let ip = (i(vprpa) - i(vprna))/2
let nvy = (v(xopn.auxp) - v(xopn.auxn))/2
let nvo = (v(outpn) - v(outnn))/2
set di = $curplot

* ------------------------------------------------------------------------------
* Common-mode injections
* ------------------------------------------------------------------------------
alter iprpa acmag = 0
alter iprna acmag = 0
alter iinp acmag = 0
alter iinn acmag = 0
alter vprpa acmag = 1
alter vprna acmag = 1
alter vprna acphase = 0
ac dec 20 $fstart $fstop
let vx = (v(opxa) + v(onxa))/2
let vy = (v(outpa) + v(outna))/2
set cv = $curplot

alter vprpa acmag = 0
alter vprna acmag = 0
alter iprpa acmag = 1
alter iprna acmag = 1
alter iprna acphase = 0
ac dec 20 $fstart $fstop
let ip = (i(vprpa) + i(vprna))/2

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------
* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y), Ti = -i/(i + 1),
* with x the op-amp side of the probe and i the current from x to y.
let f = frequency
let tv = -{$dv}.vx / {$dv}.vy
let ti = -{$di}.ip / ({$di}.ip + 1)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tv = -{$cv}.vx / {$cv}.vy
let ti = -ip / (ip + 1)
let tcm = (tv*ti - 1)/(tv + ti + 2)

let gsw = real(1 / ({$di}.nvy[0] - {$di}.nvo[0]))
let vyv = gsw * {$dv}.nvy
let tv = -(vyv + 1) / vyv
let inull = gsw * ({$di}.nvo - {$di}.nvy)
let ti = -inull / (inull + 1)
let tnull = (tv*ti - 1)/(tv + ti + 2)

let amp = {$dv}.vx / {$dv}.vin
let yin = {$dv}.iin / {$dv}.vin

let tdmmag = mag(tdm)
let tdmph = cph(tdm)*180/pi
let tcmmag = mag(tcm)
let tcmph = cph(tcm)*180/pi
let tnmag = mag(tnull)
let tnph = cph(tnull)*180/pi
let ampmag = mag(amp)
let cin = imag(yin) / (2*pi*f)

meas ac fcdm when tdmmag=1 fall=1
meas ac phdm find tdmph when tdmmag=1 fall=1
meas ac cinx find cin when tdmmag=1 fall=1
meas ac fccm when tcmmag=1 fall=1
meas ac phcm find tcmph when tcmmag=1 fall=1
meas ac fcn when tnmag=1 fall=1
meas ac phn find tnph when tnmag=1 fall=1
* GBW from the single-pole region at 1 MHz
meas ac a1m find ampmag at=1e6
* Feedback factor from the output to the summing nodes
let betamag = mag({$dv}.vin / {$dv}.vy)
meas ac beta find betamag at=1e6

let pmdm = 180 + phdm
let pmcm = 180 + phcm
let pmn = 180 + phn
let a0 = 20*log10(ampmag[0])
let gbw = a1m
let fcdmmhz = fcdm/1e6
let fccmmhz = fccm/1e6
let fcnmhz = fcn/1e6
let cinff = cinx*1e15
let tn0 = 20*log10(tnmag[0])
let rsw = 1/gsw

echo "differential_phase_margin_deg = $&pmdm"
echo "common_mode_phase_margin_deg = $&pmcm"
echo "nulling_phase_margin_deg = $&pmn"
echo "dc_gain_db = $&a0"
echo "gbw_mhz = $&gbw"
echo "loop_crossover_mhz = $&fcdmmhz"
echo "common_mode_crossover_mhz = $&fccmmhz"
echo "nulling_crossover_mhz = $&fcnmhz"
echo "nulling_loop_gain_db = $&tn0"
echo "hold_switch_ohm = $&rsw"
echo "input_capacitance_ff = $&cinff"
echo "feedback_factor = $&beta"

* ------------------------------------------------------------------------------
* Large-signal gain over the output swing
* ------------------------------------------------------------------------------
* The fixtures move the output by +-0.5 V with the summing nodes at VCMI, in
* DC sweeps out from the middle, so that each point starts from the one
* before; an operating point found from scratch at either end did not
* converge at slow.
let vhi = $vfix - 0.25
let vlo = $vfix + 0.25
set vhi = "$&vhi"
set vlo = "$&vlo"
dc vfixpa $vfix $vhi -0.025
let last = length(v(outpa)) - 1
let vod = v(outpa) - v(outna)
let vid = v(inpa) - v(inna)
let gainhi = (vod[last] - $vodz) / (vid[last] - $vidz)
set gainhi = "$&gainhi"
dc vfixpa $vfix $vlo 0.025
let last = length(v(outpa)) - 1
let vod = v(outpa) - v(outna)
let vid = v(inpa) - v(inna)
let gainhi = $gainhi
let gainlo = (vod[last] - $vodz) / (vid[last] - $vidz)
let gainsw = 20*log10((gainhi + gainlo)/2 - abs(gainhi - gainlo)/2)
echo "dc_gain_swing_db = $&gainsw"
rusage time
.endc

.end
