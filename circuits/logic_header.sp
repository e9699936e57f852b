* ==============================================================================
* logic_header.sp  Switched supply and held outputs of the control logic
* ==============================================================================

.subckt logic_header PD PD_LOGIC VLOGIC
+ TRACK_CORE SIGN_CORE NULLING_CORE SHORT_CORE PRESET_CORE
+ DOUT9_CORE DOUT8_CORE DOUT7_CORE DOUT6_CORE DOUT5_CORE DOUT4_CORE
+ DOUT3_CORE DOUT2_CORE DOUT1_CORE DOUT0_CORE DVALID_CORE
+ TRACK SIGN NULLING SHORT PRESET DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4
+ DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS

* ------------------------------------------------------------------------------
* Header and rail clamp
* ------------------------------------------------------------------------------
Xgate_drive   header_off  PD          VDD     VSS     sg13g2_buf_4                                                       ; header gate about 0.8 pF
Xheader       VLOGIC      header_off  VDD     VDD     sg13_hv_pmos w=500u l=0.4u ng=50                                   ; 50 ohm at slow, 12 pA/um off at fast
Xclamp        VLOGIC      header_off  VSS     VSS     sg13_lv_nmos w=0.5u l=1u   ng=1  ad=0.145p as=0.145p pd=1.58u ps=1.58u ; empties the rail in about 100 ns
Xdecap        VSS         VLOGIC      VSS     VSS     sg13_lv_nmos w=80u  l=2u   ng=8  ad=23.2p  as=23.2p  pd=162u  ps=162u  ; 2 pF, takes the clock-edge peaks

* ------------------------------------------------------------------------------
* Isolation enable
* ------------------------------------------------------------------------------
* PD_LOGIC holds the isolation and the logic's reset until the sense inverter
* sees VLOGIC up, so the flops come up in reset and no output of a rising rail
* reaches the phase generator or the pins.
Xrail_sense   rail_low    VLOGIC      VDD     VSS             sg13g2_inv_1
Xrun_gate     run         PD          rail_low VDD    VSS     sg13g2_nor2_2
Xisolate      PD_LOGIC    run         VDD     VSS             sg13g2_inv_2

* ------------------------------------------------------------------------------
* Mode outputs
* ------------------------------------------------------------------------------
* Each output is held at the level that the logic gives in reset.
Xiso_track    TRACK       TRACK_CORE   PD_LOGIC  VDD VSS    sg13g2_or2_1
Xiso_sign     SIGN        SIGN_CORE    run       VDD VSS    sg13g2_and2_1
Xiso_nulling  NULLING     NULLING_CORE run       VDD VSS    sg13g2_and2_1
Xiso_short    SHORT       SHORT_CORE   PD_LOGIC  VDD VSS    sg13g2_or2_1
Xiso_preset   PRESET      PRESET_CORE  PD_LOGIC  VDD VSS    sg13g2_or2_1

* ------------------------------------------------------------------------------
* Code outputs
* ------------------------------------------------------------------------------
Xiso_dout9    DOUT9       DOUT9_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dout8    DOUT8       DOUT8_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dout7    DOUT7       DOUT7_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dout6    DOUT6       DOUT6_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dout5    DOUT5       DOUT5_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dout4    DOUT4       DOUT4_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dout3    DOUT3       DOUT3_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dout2    DOUT2       DOUT2_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dout1    DOUT1       DOUT1_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dout0    DOUT0       DOUT0_CORE   run       VDD VSS    sg13g2_and2_1
Xiso_dvalid   DVALID      DVALID_CORE  run       VDD VSS    sg13g2_and2_1

.ends logic_header
