* ==============================================================================
* bootstrap_switch.sp  Bootstrapped input switch for one side of pair A
* ==============================================================================

.subckt bootstrap_switch VIN BS1 BS2 BF EN PD VDD VSS

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The bottom plate is grounded before the gate is discharged, and released only
* after the gate has been boosted. Without this order the gate falls while the
* boosted plate is still high, and the bottom plate swings below VSS at turn-on,
* both of which overstress the boost devices.

Xoff_gate     off     PD      EN      VDD     VSS     sg13g2_nand2b_1
Xoff_delay    late    off     VDD     VSS     sg13g2_dlygate4sd1_1
Xon_gate      on      off     VDD     VSS     sg13g2_inv_1
Xground_gate  ground  off     late    VDD     VSS     sg13g2_or2_1
Xdrain_gate   drain   off     late    VDD     VSS     sg13g2_and2_1

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Widths follow the capacitors, so the three paths share one time constant.

Xswitch_s1    VIN     boost   BS1     VSS     sg13_lv_nmos w=8u   l=0.13u ng=2 ad=2.32p  as=2.32p  pd=17.2u  ps=17.2u  ; 210 ohm at slow, VIN 0.95 V
Xswitch_s2    VIN     boost   BS2     VSS     sg13_lv_nmos w=8u   l=0.13u ng=2 ad=2.32p  as=2.32p  pd=17.2u  ps=17.2u  ; 210 ohm at slow, VIN 0.95 V
Xswitch_f     VIN     boost   BF      VSS     sg13_lv_nmos w=16u  l=0.13u ng=4 ad=4.64p  as=4.64p  pd=34.3u  ps=34.3u  ; twice the width for 500 fF

* ------------------------------------------------------------------------------
* Boost capacitor and its charging
* ------------------------------------------------------------------------------

Xboost_cap    top     bottom  cap_cmim w=18.2u l=18.2u                                                                ; 500 fF, boosts the gate by 0.82 VDD
Xboost_plate  bottom  VSS     cparasitic c=25f
Xcharge_n     bottom  ground  VSS     VSS     sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u  ; outruns input_n at turn-off
Xcharge_p     top     boost   VDD     top     sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u  ; well follows the boosted plate

* ------------------------------------------------------------------------------
* Boost path
* ------------------------------------------------------------------------------

Xconnect_p    boost   control top     top     sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u  ; slow enough for charge_n to hold the plate
Xinput_n      bottom  boost   VIN     VSS     sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
Xhold_p       control boost   top     top     sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u  ; returns control to the top plate, so both rise together
Xstart_n      control on      bottom  VSS     sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
Xfollow_n     control boost   bottom  VSS     sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u  ; keeps control at VIN when start_n is weak
Xboost_wire   boost   VSS     cparasitic c=10f

* ------------------------------------------------------------------------------
* Discharge
* ------------------------------------------------------------------------------

Xcascode_n    boost   VDD     cascode VSS     sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u  ; holds VDS under VDD while boosted
Xdischarge_n  cascode drain   VSS     VSS     sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u

.ends bootstrap_switch
