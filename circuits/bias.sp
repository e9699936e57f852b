* ==============================================================================
* bias.sp  Beta-multiplier bias with start-up, VCMI reference and headroom replica
* ==============================================================================

.subckt bias PD IBOP VCMI VDD VSS

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

Xpd_inv       PDB     PD      VDD     VSS     sg13g2_inv_1
Xpd_gate_p    pgate   PDB     VDD     VDD     sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u  ; pulls mirror gate to VDD
Xpd_gate_n    ngate   PD      VSS     VSS     sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u  ; pulls NMOS gate to VSS
Xpd_limit     limit   PD      VSS     VSS     sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u  ; parks the replica chain, which has no other path off
Xpd_vcmi      VCMI    PD      VSS     VSS     sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u  ; parks VCMI at VSS

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

Xcore_diode   ngate   ngate   VSS     VSS     sg13_lv_nmos w=4u   l=1u    ng=1 ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u  ; gmid_nmos_typical L=1.00 gm/ID=16, 5 uA unit
Xcore_wide    pgate   ngate   degen   VSS     sg13_lv_nmos w=16u  l=1u    ng=4 ad=4.64p  as=4.64p  pd=34.3u  ps=34.3u  ; four units, K = 4
Xcore_res     degen   VSS     VSS     rppd    w=1u    l=56u   b=0                                                    ; sets 5 uA with K = 4
Xcore_top     ngate   pgate   VDD     VDD     sg13_lv_pmos w=8u   l=1u    ng=2 ad=2.32p  as=2.32p  pd=17.2u  ps=17.2u  ; gmid_pmos_slow_cold L=1.00 gm/ID=16, 5 uA unit
Xcore_mirror  pgate   pgate   VDD     VDD     sg13_lv_pmos w=8u   l=1u    ng=2 ad=2.32p  as=2.32p  pd=17.2u  ps=17.2u
Xcore_wire    pgate   VDD     cparasitic c=10f

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

Xstart_pull   start   PD      VDD     VDD     sg13_lv_pmos w=0.3u l=20u   ng=1 ad=0.087p as=0.087p pd=1.18u  ps=1.18u  ; weak, under 0.2 uA while running
Xstart_sense  start   ngate   VSS     VSS     sg13_lv_nmos w=4u   l=1u    ng=1 ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u  ; one NMOS unit, outruns the pull-up
Xstart_off    start   PD      VSS     VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u  ps=1.58u
Xstart_kick   pgate   start   VSS     VSS     sg13_lv_nmos w=1u   l=0.5u  ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u

* ------------------------------------------------------------------------------
* IBOP output, two 5 uA units
* ------------------------------------------------------------------------------

Xout_a        IBOP    pgate   VDD     VDD     sg13_lv_pmos w=8u   l=1u    ng=2 ad=2.32p  as=2.32p  pd=17.2u  ps=17.2u  ; mirror unit
Xout_b        IBOP    pgate   VDD     VDD     sg13_lv_pmos w=8u   l=1u    ng=2 ad=2.32p  as=2.32p  pd=17.2u  ps=17.2u  ; mirror unit

* ------------------------------------------------------------------------------
* Headroom replica
* ------------------------------------------------------------------------------
* The tail copy is 1.25 units against a one-unit sink, so it sits in triode at
* 80% of its saturated current, where mismatch moves its VDS least. The
* resistor adds the rest of the 0.15 V that the tail needs, and limit shows
* the op-amp headroom limit that VCMI must stay 30 mV below.

Xrep_tail     triode  pgate   VDD     VDD     sg13_lv_pmos w=10u  l=1u    ng=2 ad=2.9p   as=2.9p   pd=21.2u  ps=21.2u  ; 1.25 units
Xrep_vds      triode  tail    VSS     rppd    w=1u    l=54u   b=0                                                    ; 70 mV at 5 uA
Xrep_input    limit   limit   tail    tail    sg13_lv_pmos w=4.5u l=0.35u ng=1 ad=1.31p  as=1.31p  pd=9.58u  ps=9.58u  ; one op-amp input finger at 1.1 uA/um, body at source
Xrep_sink     limit   ngate   VSS     VSS     sg13_lv_nmos w=4u   l=1u    ng=1 ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u  ; one NMOS unit

* ------------------------------------------------------------------------------
* VCMI reference
* ------------------------------------------------------------------------------
* ref is 0.38 of an NMOS VGS, which falls with temperature, plus one unit
* through the divider's 37.9 kOhm, which is the core's PTAT drop times 2.7.
* It does not follow VDD: 0.27 V at slow and cold, where the VCMI window
* holds it, 0.32 V at typical, 0.34 V at 1.08 V and 85 C, where the op-amp's
* gain needs the input pair's VSD, and 0.37 V at fast. The replica's limit
* stays at least 70 mV above it at every crossing of the ranges.

Xvr_diode_src vgs     pgate   VDD     VDD     sg13_lv_pmos w=8u   l=1u    ng=2 ad=2.32p  as=2.32p  pd=17.2u  ps=17.2u  ; one unit into the diode
Xvr_diode     vgs     vgs     VSS     VSS     sg13_lv_nmos w=4u   l=1u    ng=1 ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u  ; as the core diode, so vgs is ngate
Xvr_ptat_src  ref     pgate   VDD     VDD     sg13_lv_pmos w=8u   l=1u    ng=2 ad=2.32p  as=2.32p  pd=17.2u  ps=17.2u  ; one unit into the divider
Xvr_top       vgs     ref     VSS     rppd    w=1u    l=397u  b=0                                                    ; 99.8 kOhm
Xvr_bottom    ref     VSS     VSS     rppd    w=1u    l=243u  b=0                                                    ; 61.1 kOhm, VGS fraction 0.38

* ------------------------------------------------------------------------------
* VCMI buffer
* ------------------------------------------------------------------------------

Xbuf_tail     common  pgate   VDD     VDD     sg13_lv_pmos w=24u  l=1u    ng=6 ad=6.96p  as=6.96p  pd=51.5u  ps=51.5u  ; three units, 15 uA
Xbuf_plus     mirror  ref     common  common  sg13_lv_pmos w=16u  l=0.5u  ng=4 ad=4.64p  as=4.64p  pd=34.3u  ps=34.3u  ; gmid_pmos_typical L=0.50 gm/ID=18
Xbuf_minus    VCMI    VCMI    common  common  sg13_lv_pmos w=16u  l=0.5u  ng=4 ad=4.64p  as=4.64p  pd=34.3u  ps=34.3u
Xbuf_diode    mirror  mirror  VSS     VSS     sg13_lv_nmos w=3u   l=1u    ng=1 ad=0.87p  as=0.87p  pd=6.58u  ps=6.58u  ; gmid_nmos_typical L=1.00 gm/ID=14
Xbuf_load     VCMI    mirror  VSS     VSS     sg13_lv_nmos w=3u   l=1u    ng=1 ad=0.87p  as=0.87p  pd=6.58u  ps=6.58u
Xbuf_decap_a  VCMI    VSS     cap_cmim w=25.8u l=25.8u                                                                ; 1 pF, absorbs the top-plate kicks
Xbuf_decap_b  VCMI    VSS     cap_cmim w=25.8u l=25.8u                                                                ; 1 pF

.ends bias
