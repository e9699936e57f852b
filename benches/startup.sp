startup bench
* ==============================================================================
* startup.sp  Bias start-up after power-down release and supply ramp
* ==============================================================================

.include ../circuits/bias.sp

* ------------------------------------------------------------------------------
* Load of one bias instance
* ------------------------------------------------------------------------------
* The op-amp IB pin as an NMOS diode, a stand-in of the op-amp input stage biased
* from it (10 um / 0.5 um per side, about 50 uA per side at typical, tail at the
* density of the bias PMOS unit), and the two 1 pF top plates that VCMI recharges
* every phase. In the other phase the top plates sit on a bench source at the
* summing-node level, 50 mV above the nominal VCMI.

.subckt bias_load IBOP VCMI VDD VSS TIE SUM
Xib_diode     IBOP    IBOP    VSS     VSS     sg13_lv_nmos w=4u   l=1u    ng=1  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
Xib_mirror    pbias   IBOP    VSS     VSS     sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
Xtail_diode   pbias   pbias   VDD     VDD     sg13_lv_pmos w=8u   l=1u    ng=2  ad=2.32p  as=2.32p  pd=17.2u  ps=17.2u
Xtail         common  pbias   VDD     VDD     sg13_lv_pmos w=160u l=1u    ng=16 ad=46.4p  as=46.4p  pd=339u   ps=339u
Xpair_p       drain_p VCMI    common  common  sg13_lv_pmos w=10u  l=0.5u  ng=2  ad=2.9p   as=2.9p   pd=21.2u  ps=21.2u
Xpair_n       drain_n VCMI    common  common  sg13_lv_pmos w=10u  l=0.5u  ng=2  ad=2.9p   as=2.9p   pd=21.2u  ps=21.2u
Xload_p       drain_p drain_p VSS     VSS     sg13_lv_nmos w=10u  l=0.5u  ng=2  ad=2.9p   as=2.9p   pd=21.2u  ps=21.2u
Xload_n       drain_n drain_n VSS     VSS     sg13_lv_nmos w=10u  l=0.5u  ng=2  ad=2.9p   as=2.9p   pd=21.2u  ps=21.2u

Xtie_inv      TIEB    TIE     VDD     VSS     sg13g2_inv_1
Xtie_p        VCMI    TIE     top_p   VSS     sg13_lv_nmos w=2u   l=0.13u ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
Xtie_n        VCMI    TIE     top_n   VSS     sg13_lv_nmos w=2u   l=0.13u ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
Xsum_p        SUM     TIEB    top_p   VSS     sg13_lv_nmos w=2u   l=0.13u ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
Xsum_n        SUM     TIEB    top_n   VSS     sg13_lv_nmos w=2u   l=0.13u ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
Xcap_p        top_p   bottom  cap_cmim w=25.8u l=25.8u
Xcap_n        top_n   bottom  cap_cmim w=25.8u l=25.8u
Vbottom       bottom  VSS     0.6
Xwire_vcmi    VCMI    VSS     cparasitic c=50f
Xwire_ibop    IBOP    VSS     cparasitic c=20f
.ends bias_load

* ------------------------------------------------------------------------------
* Supplies and drivers
* ------------------------------------------------------------------------------

Vsupply       vdd_on    0           {vdd}
Vload         vdd_load  0           {vdd}
Vdriver       vdd_drv   0           {vdd}
Vramp         vdd_ramp  0           pwl(0 0 10u {vdd})

Vpd_source    pd_src    0           pwl(0 0 1u 0 1.001u {vdd})
Rpd_source    pd_src    pd_in       50
Xpd_driver    pd_on     pd_in       vdd_drv   0         sg13g2_inv_1
Xpd_hold      pd_ramp   vdd_ramp    vdd_ramp  0         sg13g2_inv_1

Vtie_source   tie_src   0           pulse(0 {vdd} 5n 1n 1n 76.3n 166.7n)
Rtie_source   tie_src   tie         50

Vsum_on       summing_on   0        0.3
Vsum_ramp     summing_ramp 0        pwl(0 0 10u 0.3)

* ------------------------------------------------------------------------------
* Bias released from power-down at 1 us
* ------------------------------------------------------------------------------

Xbias_on      pd_on     ibop_on     vcmi_on   vdd_on    0         bias
Vsense_on     ibop_on   ib_on       0
Xload_on      ib_on     vcmi_on     vdd_load  0         tie       summing_on    bias_load

* ------------------------------------------------------------------------------
* Bias on a 10 us supply ramp, PD low
* ------------------------------------------------------------------------------

Xbias_ramp    pd_ramp   ibop_ramp   vcmi_ramp vdd_ramp  0         bias
Vsense_ramp   ibop_ramp ib_ramp     0
Xload_ramp    ib_ramp   vcmi_ramp   vdd_ramp  0         tie       summing_ramp  bias_load

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save i(vsupply) v(vdd_on) v(pd_on) v(tie) i(vsense_on) i(vsense_ramp) v(vcmi_on)
+ v(xbias_on.limit) v(xbias_on.tail) v(xload_on.common)
tran 0.5n 12u 0 2n
let half = v(vdd_on)[0]/2

* IBOP settling after release and after the ramp
meas tran release   when v(pd_on)=$&half fall=1
meas tran ib_on     avg i(vsense_on)   from=11.5u to=12u
meas tran ib_ramp   avg i(vsense_ramp) from=11.5u to=12u
let error_on   = abs(i(vsense_on)/ib_on - 1)
let error_ramp = abs(i(vsense_ramp)/ib_ramp - 1)
meas tran last_on   when error_on=0.1 cross=last
meas tran last_ramp when error_ramp=0.1 cross=last
let settle_release_ns = (last_on - release)*1e9
let settle_ramp_ns = (last_ramp - 10u)*1e9
if settle_ramp_ns < 0
  let settle_ramp_ns = 0
end
let settle_ns = settle_release_ns
if settle_ramp_ns > settle_ns
  let settle_ns = settle_ramp_ns
end

* VCMI as the top plates sample it, at the end of the last tie phase
meas tran tie_rise  when v(tie)=$&half rise=last
meas tran tie_fall  when v(tie)=$&half fall=last
meas tran vcmi_rest find v(vcmi_on) at=$&tie_rise
meas tran vcmi_peak max  v(vcmi_on) from=$&tie_rise to=$&tie_fall
meas tran vcmi_end  find v(vcmi_on) at=$&tie_fall
meas tran limit     find v(xbias_on.limit) at=$&tie_fall
meas tran replica   find v(xbias_on.tail) at=$&tie_fall
meas tran standin   find v(xload_on.common) at=$&tie_fall
let vcmi_low = vcmi_end - 10m
meas tran vcmi_up   when v(vcmi_on)=$&vcmi_low rise=1

* Supply
meas tran vsupply   avg v(vdd_on)  from=11.5u to=12u
meas tran supply    avg i(vsupply) from=11.5u to=12u
meas tran leak      avg i(vsupply) from=0.5u  to=0.95u

let ibop_ua = ib_on*1e6
let ibop_ramp_ua = ib_ramp*1e6
let ramp_difference_pct = 100*abs(ib_ramp/ib_on - 1)
let vcmi_v = vcmi_end
let vcmi_headroom_mv = (limit - vcmi_end)*1e3
let standin_headroom_mv = (replica - standin)*1e3
let vcmi_kick_mv = (vcmi_peak - vcmi_rest)*1e3
let vcmi_residual_mv = (vcmi_end - vcmi_rest)*1e3
let vcmi_rise_ns = (vcmi_up - release)*1e9
let bias_power_uw = -supply*vsupply*1e6
let pd_current_na = -leak*1e9
print settle_ns settle_release_ns settle_ramp_ns ibop_ua ibop_ramp_ua ramp_difference_pct vcmi_v vcmi_headroom_mv standin_headroom_mv
print vcmi_kick_mv vcmi_residual_mv vcmi_rise_ns bias_power_uw pd_current_na
rusage time
.endc

.end
