Ronta power-down current with the clock stopped low and then high
* ==============================================================================
* sleep.sp  Supply current in power-down, whole IP and by block
* ==============================================================================

.include ../circuits/ronta.sp

* Control logic as routed by the flow (make routed)
.include ../build/flow/ronta_control.spice

* Looser tolerances than the project's default, and KLU, keep this run short;
* 10 uV and 0.05% stay far below an LSB (0.98 mV). The 1 Tohm shunt on every
* node keeps floating plates from stalling the solver and draws at most 1.3 pA.
.option reltol=5e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 klu

.param edge = 1.2u
.csparam edge = {edge}

* ------------------------------------------------------------------------------
* Top level with a supply pin for each block
* ------------------------------------------------------------------------------
* Same instances and nets as the ronta subcircuit, which must be followed here
* when it changes.
.subckt ronta_by_block VINP VINN VREFP VREFN CLK PD DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4
+ DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD_BIAS VDD_PHASE VDD_BOOTP VDD_BOOTN VDD_RESIDUE
+ VDD_SUB VDD_CONTROL VSS

xbias   PD ibop vcmi VDD_BIAS VSS bias
xphase  CLK PD track sign nulling short track tga tgb p1 p1b p2 p2b p1e p2e strobe
+       trk trkb sgn sgnb hold holdb tie sht shtb VDD_PHASE VSS phase_generator

xbootp  VINP b1pa b2pa bfpa trk PD VDD_BOOTP VSS bootstrap_switch
xbootn  VINN b1na b2na bfna trk PD VDD_BOOTN VSS bootstrap_switch

xres    outp outn vcmi vocm VREFP VREFN b1pa b2pa bfpa b1na b2na bfna
+       p1 p1b p2 p2b p1e p2e trk hold holdb tie sht shtb preset high low
+       dha dla dhb dlb tga tgb ibop PD VDD_RESIDUE VSS residue_stage
xsub    VINP VINN outp outn VREFP VREFN vocm trk trkb sgn sgnb strobe high low PD VDD_SUB VSS sub_adc

* The control pin feeds the header, so its current is that of the logic on
* the switched rail, the header and the isolation gates.
xctl    CLK pd_logic dha dla dhb dlb dout9_core dout8_core dout7_core dout6_core dout5_core
+       dout4_core dout3_core dout2_core dout1_core dout0_core dvalid_core track_core sign_core
+       nulling_core short_core preset_core vlogic VSS ronta_control
xheader PD pd_logic vlogic
+       track_core sign_core nulling_core short_core preset_core
+       dout9_core dout8_core dout7_core dout6_core dout5_core dout4_core
+       dout3_core dout2_core dout1_core dout0_core dvalid_core
+       track sign nulling short preset DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4
+       DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD_CONTROL VSS logic_header
.ends ronta_by_block

* ------------------------------------------------------------------------------
* Supplies, references, input and clock
* ------------------------------------------------------------------------------
vdd     vdd           0  {vdd}
vrp     vrefp_source  0  {vrefp}
rrp     vrefp_source  vrefp  25
crp     vrefp         0  1n
vrn     vrefn_source  0  {vrefn}
rrn     vrefn_source  vrefn  25
crn     vrefn         0  1n
vinp    vinp_source   0  {vcm+0.2}
vinn    vinn_source   0  {vcm-0.2}
rinp    vinp_source   vinp  5k
rinn    vinn_source   vinn  5k
* The clock rests low, then rises once and rests high.
vclk    clk_source    0  pwl(0 0 {edge} 0 {edge+1n} {vdd})
* clock and PD through 50 ohm into 100 fF of pad and wiring
rclk    clk_source    clk  50
cclk    clk           0  100f
vpd     pd_source     0  {vdd}
rpd     pd_source     pd  50
cpd     pd            0  100f

vbias       vdd_bias      0  {vdd}
vphase      vdd_phase     0  {vdd}
vcontrol    vdd_control   0  {vdd}
vbootp      vdd_bootp     0  {vdd}
vbootn      vdd_bootn     0  {vdd}
vresidue    vdd_residue   0  {vdd}
vsub        vdd_sub       0  {vdd}

* Both comparators' SR latches low and the phase generator's latch in phase 2.
* They are held there during the operating point and released at the start of
* the transient, because a nodeset let the solver settle one latch at mid-rail,
* where it drew 37 uA in the transient.
.ic v(xdut.xphase.early1)=0 v(xdut.xphase.early2)={vdd} v(xdut.xphase.gap1)={vdd} v(xdut.xphase.gap2)=0
.ic v(xsplit.xphase.early1)=0 v(xsplit.xphase.early2)={vdd} v(xsplit.xphase.gap1)={vdd} v(xsplit.xphase.gap2)=0
.ic v(xdut.high)=0 v(xdut.xsub.hb)={vdd} v(xdut.low)=0 v(xdut.xsub.lb)={vdd}
.ic v(xsplit.high)=0 v(xsplit.xsub.hb)={vdd} v(xsplit.low)=0 v(xsplit.xsub.lb)={vdd}

* ------------------------------------------------------------------------------
* Whole IP and the copy by block, outputs loaded with 20 fF
* ------------------------------------------------------------------------------
xdut    vinp vinn vrefp vrefn clk pd dout9 dout8 dout7 dout6 dout5 dout4
+       dout3 dout2 dout1 dout0 dvalid vdd 0 ronta
cl9     dout9   0  20f
cl8     dout8   0  20f
cl7     dout7   0  20f
cl6     dout6   0  20f
cl5     dout5   0  20f
cl4     dout4   0  20f
cl3     dout3   0  20f
cl2     dout2   0  20f
cl1     dout1   0  20f
cl0     dout0   0  20f
clv     dvalid  0  20f

xsplit  vinp vinn vrefp vrefn clk pd split9 split8 split7 split6 split5 split4
+       split3 split2 split1 split0 split_valid vdd_bias vdd_phase vdd_bootp vdd_bootn
+       vdd_residue vdd_sub vdd_control 0 ronta_by_block
cs9     split9       0  20f
cs8     split8       0  20f
cs7     split7       0  20f
cs6     split6       0  20f
cs5     split5       0  20f
cs4     split4       0  20f
cs3     split3       0  20f
cs2     split2       0  20f
cs1     split1       0  20f
cs0     split0       0  20f
csv     split_valid  0  20f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* A failed operating point would leave latches undecided, so each window is
* taken from the transient, the first 0.7 us after the start and the second
* 0.5 us after the clock edge. Block figures are the current drawn from each
* pin.
.control
save i(vdd) i(vrp) i(vbias) i(vphase) i(vbootp) i(vbootn) i(vresidue) i(vsub)
+ i(vcontrol)
tran 5n 2.2u

let from_low = edge - 0.5u
let to_low = edge
let from_high = edge + 0.5u
let to_high = edge + 1u
meas tran low_supply avg i(vdd) from=$&from_low to=$&to_low
meas tran high_supply avg i(vdd) from=$&from_high to=$&to_high
meas tran low_reference avg i(vrp) from=$&from_low to=$&to_low
meas tran high_reference avg i(vrp) from=$&from_high to=$&to_high
let clock_low_ua = -1e6*low_supply
let clock_high_ua = -1e6*high_supply
let supply_current_ua = clock_low_ua
if clock_high_ua > clock_low_ua
  let supply_current_ua = clock_high_ua
end
let reference_current_na = -1e9*low_reference
if abs(high_reference) > abs(low_reference)
  let reference_current_na = -1e9*high_reference
end
print clock_low_ua
print clock_high_ua
print supply_current_ua
print reference_current_na

* Blocks at each clock level
foreach level low high
  let from = from_{$level}
  let to = to_{$level}
  meas tran bias_{$level}_current avg i(vbias) from=$&from to=$&to
  meas tran bootstrap_p_{$level}_current avg i(vbootp) from=$&from to=$&to
  meas tran bootstrap_n_{$level}_current avg i(vbootn) from=$&from to=$&to
  meas tran residue_{$level}_current avg i(vresidue) from=$&from to=$&to
  meas tran sub_adc_{$level}_current avg i(vsub) from=$&from to=$&to
  meas tran phase_{$level}_current avg i(vphase) from=$&from to=$&to
  meas tran control_{$level}_current avg i(vcontrol) from=$&from to=$&to
  let bias_{$level}_ua = -1e6*bias_{$level}_current
  let phase_{$level}_ua = -1e6*phase_{$level}_current
  let control_{$level}_ua = -1e6*control_{$level}_current
  let bootstrap_p_{$level}_ua = -1e6*bootstrap_p_{$level}_current
  let bootstrap_n_{$level}_ua = -1e6*bootstrap_n_{$level}_current
  let residue_{$level}_ua = -1e6*residue_{$level}_current
  let sub_adc_{$level}_ua = -1e6*sub_adc_{$level}_current
  let block_sum_{$level}_ua = bias_{$level}_ua + phase_{$level}_ua + control_{$level}_ua
  let block_sum_{$level}_ua = block_sum_{$level}_ua + bootstrap_p_{$level}_ua + bootstrap_n_{$level}_ua
  let block_sum_{$level}_ua = block_sum_{$level}_ua + residue_{$level}_ua + sub_adc_{$level}_ua
  print bias_{$level}_ua phase_{$level}_ua control_{$level}_ua
  print bootstrap_p_{$level}_ua bootstrap_n_{$level}_ua residue_{$level}_ua sub_adc_{$level}_ua
  print block_sum_{$level}_ua
end
rusage time
.endc

.end
