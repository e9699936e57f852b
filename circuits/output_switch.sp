* ==============================================================================
* output_switch.sp  Bootstrapped switch pair from the op-amp output
* ==============================================================================

.subckt output_switch OUT BOT1 BOT2 EN PD VDD VSS

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The bottom plate is grounded before the gate is discharged, and released only
* after the gate has been boosted, so that the discharge path never sees the
* full boosted gate.

Xon_gate      on      PD      EN      VDD     VSS     sg13g2_nor2b_1
Xon_delay     late    on      VDD     VSS     sg13g2_dlygate4sd1_1
Xground_gate  ground  on      late    VDD     VSS     sg13g2_nand2_1
Xdrain_gate   drain   on      late    VDD     VSS     sg13g2_nor2_1

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

Xswitch_1     OUT     boost   BOT1    VSS     sg13_lv_nmos w=3u    l=0.13u ng=1 ad=0.87p  as=0.87p  pd=6.58u  ps=6.58u   ; 600 ohm at slow, OUT 0.85 V
Xswitch_2     OUT     boost   BOT2    VSS     sg13_lv_nmos w=3u    l=0.13u ng=1 ad=0.87p  as=0.87p  pd=6.58u  ps=6.58u

* ------------------------------------------------------------------------------
* Boost capacitor and its charging
* ------------------------------------------------------------------------------

Xboost_cap    top     bottom  cap_cmim w=12.84u l=12.84u                                                                 ; 250 fF, gate 0.82 to 0.87 VDD above OUT
Xcharge_n     bottom  ground  VSS     VSS     sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u   ; outruns input_n at turn-off
Xcharge_p     top     boost   VDD     top     sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u   ; recharges the top plate within 5 ns

* ------------------------------------------------------------------------------
* Boost path
* ------------------------------------------------------------------------------
* The hold device returns control to the top plate, not to VDD. Held at VDD,
* control was lifted above VDD while the top plate recharged.

Xconnect_p    boost   control top     top     sg13_lv_pmos w=1.5u  l=0.2u  ng=1 ad=0.435p as=0.435p pd=3.58u  ps=3.58u   ; longer, it holds off VDD in power-down
Xinput_n      bottom  boost   OUT     VSS     sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u  ps=1.58u   ; small, it fights charge_n at turn-off
Xhold_p       control boost   top     top     sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u  ps=1.58u
Xstart_n      control on      bottom  VSS     sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u   ; overpowers hold_p at turn-on
Xfollow_n     control boost   bottom  VSS     sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u  ps=1.58u   ; holds control at OUT where start_n is weak

* ------------------------------------------------------------------------------
* Discharge
* ------------------------------------------------------------------------------

Xcascode_n    boost   VDD     cascode VSS     sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u   ; holds VDS of discharge_n under VDD
Xdischarge_n  cascode drain   VSS     VSS     sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u

.ends output_switch
