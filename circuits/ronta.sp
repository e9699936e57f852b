* ==============================================================================
* ronta.sp  Top level of the Ronta cyclic ADC
* ==============================================================================

.include bias.sp
.include phase_generator.sp
.include bootstrap_switch.sp
.include residue_stage.sp
.include sub_adc.sp
.include logic_header.sp

* The control logic is defined by the bench: its RTL in d_cosim
* (ronta_control_cosim.sp) or its synthesised netlist.
.subckt ronta VINP VINN VREFP VREFN CLK PD DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4
+ DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS

* ------------------------------------------------------------------------------
* Bias and phases
* ------------------------------------------------------------------------------
xbias   PD ibop vcmi VDD VSS bias

* The tie latch takes the track bit too: both change at the same logic edge
* and are retimed at different phase edges.
xphase  CLK PD track sign nulling short track tga tgb p1 p1b p2 p2b p1e p2e strobe
+       trk trkb sgn sgnb hold holdb tie sht shtb VDD VSS phase_generator

* ------------------------------------------------------------------------------
* Input sampling
* ------------------------------------------------------------------------------
xbootp  VINP b1pa b2pa bfpa trk PD VDD VSS bootstrap_switch
xbootn  VINN b1na b2na bfna trk PD VDD VSS bootstrap_switch

* ------------------------------------------------------------------------------
* Residue stage and sub-ADC
* ------------------------------------------------------------------------------
xres    outp outn vcmi vocm VREFP VREFN b1pa b2pa bfpa b1na b2na bfna
+       p1 p1b p2 p2b p1e p2e trk hold holdb tie sht shtb preset high low
+       dha dla dhb dlb tga tgb ibop PD VDD VSS residue_stage
xsub    VINP VINN outp outn VREFP VREFN vocm trk trkb sgn sgnb strobe high low PD VDD VSS sub_adc

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------
xctl    CLK pd_logic dha dla dhb dlb dout9_core dout8_core dout7_core dout6_core dout5_core
+       dout4_core dout3_core dout2_core dout1_core dout0_core dvalid_core track_core sign_core
+       nulling_core short_core preset_core vlogic VSS ronta_control

* ------------------------------------------------------------------------------
* Switched logic supply
* ------------------------------------------------------------------------------
* The control logic runs from vlogic, which is cut in power-down. Its outputs
* pass always-on isolation gates, and it stays in reset until vlogic is up.
xheader PD pd_logic vlogic
+       track_core sign_core nulling_core short_core preset_core
+       dout9_core dout8_core dout7_core dout6_core dout5_core dout4_core
+       dout3_core dout2_core dout1_core dout0_core dvalid_core
+       track sign nulling short preset DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4
+       DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS logic_header

.ends ronta
