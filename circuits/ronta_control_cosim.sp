* ==============================================================================
* ronta_control_cosim.sp  Control logic RTL in d_cosim with kit-cell ports
* ==============================================================================

.subckt ronta_control CLK PD DHA DLA DHB DLB DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4
+ DOUT3 DOUT2 DOUT1 DOUT0 DVALID TRACK SIGN NULLING SHORT PRESET VDD VSS

* ------------------------------------------------------------------------------
* Input cells
* ------------------------------------------------------------------------------
* Every signal entering the logic passes a kit buffer, so no bridge senses an
* analog node directly. The bridge has one threshold: with a band between two,
* a timepoint inside it gives an unknown, and 0-X-1 is two clock edges in the
* logic. Its delay is 10 ps, not the default 1 ns, so that a PD release 1 ns
* before a clock edge reaches the synchronizer before that edge, as in silicon.
* VDD is the switched logic supply. PD is sensed through an inverter and turned
* back in the digital domain, so that the logic reads power-down whenever that
* supply is down, as the flops of the netlist lose their state there.
xin_clk  clk_a     CLK VDD VSS sg13g2_buf_1
xin_pd   pd_bar_a  PD  VDD VSS sg13g2_inv_1
xin_dha  dha_a  DHA VDD VSS sg13g2_buf_1
xin_dla  dla_a  DLA VDD VSS sg13g2_buf_1
xin_dhb  dhb_a  DHB VDD VSS sg13g2_buf_1
xin_dlb  dlb_a  DLB VDD VSS sg13g2_buf_1

asense [clk_a pd_bar_a dha_a dla_a dhb_a dlb_a] [clk_d pd_bar_d dha_d dla_d dhb_d dlb_d] sense
.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
apd_invert pd_bar_d pd_d invert
.model invert d_inverter rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
acontrol [clk_d pd_d dha_d dla_d dhb_d dlb_d]
+ [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dvalid_d track_d sign_d null_d short_d preset_d]
+ control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ronta_control.vvp"]

* ------------------------------------------------------------------------------
* Output cells
* ------------------------------------------------------------------------------
adrive [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dvalid_d track_d sign_d null_d short_d preset_d]
+ [d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a dvalid_a track_a sign_a null_a short_a preset_a]
+ drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n

xout_d9     DOUT9  d9_a     VDD VSS sg13g2_buf_2
xout_d8     DOUT8  d8_a     VDD VSS sg13g2_buf_2
xout_d7     DOUT7  d7_a     VDD VSS sg13g2_buf_2
xout_d6     DOUT6  d6_a     VDD VSS sg13g2_buf_2
xout_d5     DOUT5  d5_a     VDD VSS sg13g2_buf_2
xout_d4     DOUT4  d4_a     VDD VSS sg13g2_buf_2
xout_d3     DOUT3  d3_a     VDD VSS sg13g2_buf_2
xout_d2     DOUT2  d2_a     VDD VSS sg13g2_buf_2
xout_d1     DOUT1  d1_a     VDD VSS sg13g2_buf_2
xout_d0     DOUT0  d0_a     VDD VSS sg13g2_buf_2
xout_dvalid DVALID dvalid_a VDD VSS sg13g2_buf_2
xout_track  TRACK  track_a  VDD VSS sg13g2_buf_1
xout_sign   SIGN   sign_a   VDD VSS sg13g2_buf_1
xout_null   NULLING null_a  VDD VSS sg13g2_buf_1
xout_short  SHORT  short_a  VDD VSS sg13g2_buf_1
xout_preset PRESET preset_a VDD VSS sg13g2_buf_1

.ends ronta_control
