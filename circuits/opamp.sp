* ==============================================================================
* opamp.sp  Two-stage Miller op-amp with offset nulling
* ==============================================================================

.subckt opamp INP INN OUTP OUTN CMC CMREF HOLD HOLDB IB PD VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Each NMOS mirror is a self-cascode, two devices on one gate, which holds
* the lower device near 45 mV VDS whatever the drain does. A plain mirror
* at 0.7 V VDS against the diode's 0.35 V gives 17% more current.
Xinv      pdb     PD      VDD     VSS   sg13g2_inv_1
Xmibt     IB      IB      kib     VSS   sg13_lv_nmos w=4u      l=2u    ng=5  ad=0.88p   as=0.88p   pd=7u      ps=7u      ; IB diode, 10 uA; gmid_nmos_typical L=2.00 gm/ID=10
Xmibb     kib     IB      VSS     VSS   sg13_lv_nmos w=4u      l=1u    ng=5  ad=0.88p   as=0.88p   pd=7u      ps=7u      ; self-cascode bottom, triode
Xmn1t     pbias   IB      kn1     VSS   sg13_lv_nmos w=4u      l=2u    ng=5  ad=0.88p   as=0.88p   pd=7u      ps=7u      ; 10 uA into the PMOS diode; gmid_nmos_typical L=2.00 gm/ID=10
Xmn1b     kn1     IB      VSS     VSS   sg13_lv_nmos w=4u      l=1u    ng=5  ad=0.88p   as=0.88p   pd=7u      ps=7u      ; self-cascode bottom, triode
Xmatt     auxtail IB      kat     VSS   sg13_lv_nmos w=3.2u    l=2u    ng=4  ad=0.728p  as=0.728p  pd=5.82u   ps=5.82u   ; nulling pair tail, 8 uA; gmid_nmos_typical L=2.00 gm/ID=10
Xmatb     kat     IB      VSS     VSS   sg13_lv_nmos w=3.2u    l=1u    ng=4  ad=0.728p  as=0.728p  pd=5.82u   ps=5.82u   ; self-cascode bottom, triode
Xmpb      pbias   pbias   VDD     VDD   sg13_lv_pmos w=9.5u    l=0.5u  ng=5  ad=2.09p   as=2.09p   pd=13.6u   ps=13.6u   ; 2 uA a finger; gmid_pmos_typical L=0.50 gm/ID=14

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
Xmtail    tail    pbias   VDD     VDD   sg13_lv_pmos w=83.6u   l=0.5u  ng=44 ad=16.2p   as=16.2p   pd=103u    ps=103u    ; 88 uA, VSD 0.30 V at slow; gmid_pmos_slow_cold L=0.50 gm/ID=16
Xm1p      o1p     INP     tail    tail  sg13_lv_pmos w=36u     l=0.35u ng=8  ad=7.52p   as=7.52p   pd=43.8u   ps=43.8u   ; gm 0.68 mS, Cin 107 fF; gmid_pmos_typical L=0.35 gm/ID=14
Xm1n      o1n     INN     tail    tail  sg13_lv_pmos w=36u     l=0.35u ng=8  ad=7.52p   as=7.52p   pd=43.8u   ps=43.8u   ; as m1p

* ------------------------------------------------------------------------------
* First-stage loads
* ------------------------------------------------------------------------------
* The diode loads are paired with an equal cross-coupled pair. In differential
* mode their transconductances cancel and only output conductances remain, so
* the stage gains about 40 while the common mode stays diode-loaded at one
* VGS, which is what biases the second stage. The cascodes take the NMOS
* conductance out, and the PMOS pair sets the gain. Cross-coupled and diode
* devices are kept equal, because a larger cross-coupled pair leaves a negative
* conductance that latches the stage. Length 1 um keeps their mismatch, which
* spreads the gain, near 1.7% in transconductance.
Xmc1p     o1p     vcas    c1p     VSS   sg13_lv_nmos w=12.8u   l=0.5u  ng=8  ad=2.67p   as=2.67p   pd=17.7u   ps=17.7u   ; cascode, 6 uA a finger; gmid_nmos_typical L=0.50 gm/ID=14
Xmdp      c1p     o1p     VSS     VSS   sg13_lv_nmos w=7.2u    l=1u    ng=4  ad=1.64p   as=1.64p   pd=10.8u   ps=10.8u   ; diode, 6 uA a finger; gmid_nmos_typical L=1.00 gm/ID=12
Xmxp      c1p     o1n     VSS     VSS   sg13_lv_nmos w=7.2u    l=1u    ng=4  ad=1.64p   as=1.64p   pd=10.8u   ps=10.8u   ; cross-coupled, equal to the diode
Xmc1n     o1n     vcas    c1n     VSS   sg13_lv_nmos w=12.8u   l=0.5u  ng=8  ad=2.67p   as=2.67p   pd=17.7u   ps=17.7u   ; as mc1p
Xmdn      c1n     o1n     VSS     VSS   sg13_lv_nmos w=7.2u    l=1u    ng=4  ad=1.64p   as=1.64p   pd=10.8u   ps=10.8u   ; as mdp
Xmxn      c1n     o1p     VSS     VSS   sg13_lv_nmos w=7.2u    l=1u    ng=4  ad=1.64p   as=1.64p   pd=10.8u   ps=10.8u   ; as mxp

* ------------------------------------------------------------------------------
* Nulling pair
* ------------------------------------------------------------------------------
* Headroom at 0.6 V gate common mode, slow, 1.08 V, -40 C: VGS 0.40 V leaves
* 0.20 V for the tail, and the PMOS mirror diodes (VSG 0.61 V) leave 0.27 V
* across the pair. A drain on the first-stage output (0.46 V) would leave the
* pair in triode at typical and fast, so the correction is mirrored in.
* auxp is held from OUTP and raises o1p.
Xmauxp    mirp    auxp    auxtail VSS   sg13_lv_nmos w=4u      l=1u    ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   ; gm 0.07 mS, 1/10 of the input pair; gmid_nmos_slow_cold L=1.00 gm/ID=20
Xmauxn    mirn    auxn    auxtail VSS   sg13_lv_nmos w=4u      l=1u    ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   ; as mauxp
Xmmdp     mirp    mirp    VDD     VDD   sg13_lv_pmos w=2u      l=1u    ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; mirror diode, 4 uA; gmid_pmos_typical L=1.00 gm/ID=8
Xmmop     o1p     mirp    VDD     VDD   sg13_lv_pmos w=2u      l=1u    ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; correction into the first stage
Xmmdn     mirn    mirn    VDD     VDD   sg13_lv_pmos w=2u      l=1u    ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; as mmdp
Xmmon     o1n     mirn    VDD     VDD   sg13_lv_pmos w=2u      l=1u    ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; as mmop

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
Xm6p      c2p     o1p     VSS     VSS   sg13_lv_nmos w=32.4u   l=1u    ng=18 ad=6.43p   as=6.43p   pd=41.3u   ps=41.3u   ; 110 uA, mirrors the loads 18:8; gmid_nmos_typical L=1.00 gm/ID=12
Xmc2p     OUTP    vcas    c2p     VSS   sg13_lv_nmos w=28.8u   l=0.5u  ng=18 ad=5.71p   as=5.71p   pd=37.5u   ps=37.5u   ; cascode, saturated down to 0.35 V; gmid_nmos_typical L=0.50 gm/ID=14
Xm7p      OUTP    CMC     VDD     VDD   sg13_lv_pmos w=102.6u  l=0.75u ng=18 ad=20.3p   as=20.3p   pd=115u    ps=115u    ; 0.23 V VSD at 0.85 V out, slow; gmid_pmos_typical L=0.75 gm/ID=12
Xm6n      c2n     o1n     VSS     VSS   sg13_lv_nmos w=32.4u   l=1u    ng=18 ad=6.43p   as=6.43p   pd=41.3u   ps=41.3u   ; as m6p
Xmc2n     OUTN    vcas    c2n     VSS   sg13_lv_nmos w=28.8u   l=0.5u  ng=18 ad=5.71p   as=5.71p   pd=37.5u   ps=37.5u   ; as mc2p
Xm7n      OUTN    CMC     VDD     VDD   sg13_lv_pmos w=102.6u  l=0.75u ng=18 ad=20.3p   as=20.3p   pd=115u    ps=115u    ; as m7p

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
Xrzp      o1p     zp      VSS     rppd w=1u l=8.33u b=0  ; 2.2 kOhm, left-half-plane zero near 100 MHz
Xccp      OUTP    zp      cap_cmim w=26.5u l=26.5u  ; 1.05 pF, GBW 74 MHz at slow with wcs on the bias block's 6.3 uA
Xrzn      o1n     zn      VSS     rppd w=1u l=8.33u b=0  ; as rzp
Xccn      OUTN    zn      cap_cmim w=26.5u l=26.5u  ; as ccp

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* vcas is one cascode VGS plus 0.2 V across the resistor, which leaves the
* lower devices 0.17 V of VDS and the cascodes room down to 0.35 V out at fast.
Xmpc      vcas    pbias   VDD     VDD   sg13_lv_pmos w=5.7u    l=0.5u  ng=3  ad=1.37p   as=1.37p   pd=9.04u   ps=9.04u   ; 6 uA; gmid_pmos_typical L=0.50 gm/ID=14
Xrc       vcas    vcasr   VSS     rppd w=0.5u l=65.3u b=0  ; 34 kOhm
Xmcb      vcasr   vcasr   VSS     VSS   sg13_lv_nmos w=1.6u    l=0.5u  ng=1  ad=0.544p  as=0.544p  pd=3.88u   ps=3.88u   ; one cascode finger at 6 uA

* ------------------------------------------------------------------------------
* CMREF replica
* ------------------------------------------------------------------------------
* One finger of each first-stage load and second-stage device gives the CMC
* level at which the PMOS loads carry the second-stage current. The source
* finger is 6% narrower than the tail's, because it sits at 0.8 V VSD against
* 0.5 V. CMREF then matches the CMC that the outputs need within 1 mV at
* every corner.
Xmpr      o1r     pbias   VDD     VDD   sg13_lv_pmos w=5.34u   l=0.5u  ng=3  ad=1.28p   as=1.28p   pd=8.56u   ps=8.56u   ; one load finger's current
Xmc1r     o1r     vcas    c1r     VSS   sg13_lv_nmos w=1.6u    l=0.5u  ng=1  ad=0.544p  as=0.544p  pd=3.88u   ps=3.88u   ; replica of mc1p
Xmdr      c1r     o1r     VSS     VSS   sg13_lv_nmos w=1.8u    l=1u    ng=1  ad=0.612p  as=0.612p  pd=4.28u   ps=4.28u   ; replica of the loads
Xm6r      c2r     o1r     VSS     VSS   sg13_lv_nmos w=1.8u    l=1u    ng=1  ad=0.612p  as=0.612p  pd=4.28u   ps=4.28u   ; replica of m6p
Xmc2r     CMREF   vcas    c2r     VSS   sg13_lv_nmos w=1.6u    l=0.5u  ng=1  ad=0.544p  as=0.544p  pd=3.88u   ps=3.88u   ; replica of mc2p
Xm7r      CMREF   CMREF   VDD     VDD   sg13_lv_pmos w=5.7u    l=0.75u ng=1  ad=1.94p   as=1.94p   pd=12.1u   ps=12.1u   ; replica of m7p

* ------------------------------------------------------------------------------
* Hold switches and capacitors
* ------------------------------------------------------------------------------
* Half-size dummies on HOLDB take back the channel charge of each switch, and
* both sides are identical, so what remains is common mode.
Xmhpn     OUTP    HOLD    auxp    VSS   sg13_lv_nmos w=4u      l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   ; switch_ron slow_cold wn=4 wp=8, 8.3 kOhm at 0.6 V
Xmhpp     OUTP    HOLDB   auxp    VDD   sg13_lv_pmos w=8u      l=0.13u ng=1  ad=2.72p   as=2.72p   pd=16.7u   ps=16.7u   ; as mhpn
Xmdpn     auxp    HOLDB   auxp    VSS   sg13_lv_nmos w=2u      l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; dummy
Xmdpp     auxp    HOLD    auxp    VDD   sg13_lv_pmos w=4u      l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   ; dummy
Xchp0     auxp    VSS     cap_cmim w=9.08u l=9.08u  ; 125 fF unit
Xchp1     auxp    VSS     cap_cmim w=9.08u l=9.08u  ; 125 fF unit
Xmhnn     OUTN    HOLD    auxn    VSS   sg13_lv_nmos w=4u      l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   ; as mhpn
Xmhnp     OUTN    HOLDB   auxn    VDD   sg13_lv_pmos w=8u      l=0.13u ng=1  ad=2.72p   as=2.72p   pd=16.7u   ps=16.7u   ; as mhnn
Xmdnn     auxn    HOLDB   auxn    VSS   sg13_lv_nmos w=2u      l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; dummy
Xmdnp     auxn    HOLD    auxn    VDD   sg13_lv_pmos w=4u      l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   ; dummy
Xchn0     auxn    VSS     cap_cmim w=9.08u l=9.08u  ; 125 fF unit
Xchn1     auxn    VSS     cap_cmim w=9.08u l=9.08u  ; 125 fF unit

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Every gate goes to its off rail, so no branch conducts and no node floats.
Xmpdib    IB      PD      VSS     VSS   sg13_lv_nmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-down
Xmpdo1p   o1p     PD      VSS     VSS   sg13_lv_nmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-down
Xmpdo1n   o1n     PD      VSS     VSS   sg13_lv_nmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-down
Xmpdo1r   o1r     PD      VSS     VSS   sg13_lv_nmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-down
Xmpdvcas  vcas    PD      VSS     VSS   sg13_lv_nmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-down
Xmpdoutp  OUTP    PD      VSS     VSS   sg13_lv_nmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-down
Xmpdoutn  OUTN    PD      VSS     VSS   sg13_lv_nmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-down
Xmpdauxp  auxp    PD      VSS     VSS   sg13_lv_nmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-down
Xmpdauxn  auxn    PD      VSS     VSS   sg13_lv_nmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-down
Xmpupbias pbias   pdb     VDD     VDD   sg13_lv_pmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-up
Xmpucmc   CMC     pdb     VDD     VDD   sg13_lv_pmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-up
Xmpucmref CMREF   pdb     VDD     VDD   sg13_lv_pmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-up
Xmpumirp  mirp    pdb     VDD     VDD   sg13_lv_pmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-up
Xmpumirn  mirn    pdb     VDD     VDD   sg13_lv_pmos w=0.5u    l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; pull-up

.ends opamp
