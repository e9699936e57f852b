Ronta whole converter, first conversion of one DC input after release
* ==============================================================================
* adc.sp  Whole-IP conversion of one DC input
* ==============================================================================

.include ../circuits/ronta.sp
.include ../circuits/ronta_control_cosim.sp
.include edge_breakpoints.sp

.param vin_mv  = -12
.param period  = 166.667n
.param release = 20n
.csparam clock_period = {period}

* Looser tolerances than the project's default, and KLU, keep this run short;
* 10 uV and 0.05% stay far below an LSB (0.98 mV). The 1 Tohm shunt on every
* node gives the floating plates a DC path, and 100 iterations a timepoint let
* the regenerating latches converge. xtrtol restores the truncation tolerance
* that ngspice lowers for XSPICE devices.
.option reltol=5e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 itl4=100 klu xtrtol=7

* ------------------------------------------------------------------------------
* Supply, references, input and clock
* ------------------------------------------------------------------------------
vdd     vdd           0  {vdd}
vrp     vrefp_source  0  {vrefp}
rrp     vrefp_source  vrefp  25
crp     vrefp         0  1n
vrn     vrefn_source  0  {vrefn}
rrn     vrefn_source  vrefn  25
crn     vrefn         0  1n
vinp    vinp_source   0  {vcm+vin_mv/2000}
vinn    vinn_source   0  {vcm-vin_mv/2000}
rinp    vinp_source   vinp  5k
rinn    vinn_source   vinn  5k
vclk    clk_source    0  pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
xbreak  edge_breakpoints first=10n half={period/2}
* Clock and PD through 50 ohm into 100 fF of pad and wiring. The first clock
* edge comes while PD is still high, so the logic leaves reset as it does in
* the chip, whatever its state at the start of the run.
rclk    clk_source    clk  50
cclk    clk           0  100f
vpd     pd_source     0  pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rpd     pd_source     pd  50
cpd     pd            0  100f

* Latch states for the operating point, with the clock low: phase 2 active and
* both comparators' SR latches low
.nodeset v(xdut.xphase.early1)=0 v(xdut.xphase.early2)={vdd} v(xdut.xphase.gap1)={vdd} v(xdut.xphase.gap2)=0
.nodeset v(xdut.high)=0 v(xdut.xsub.hb)={vdd} v(xdut.low)=0 v(xdut.xsub.lb)={vdd}

* ------------------------------------------------------------------------------
* Converter, outputs loaded with 20 fF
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

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vdd)
* first DVALID after release plus 30 ns
tran 2n 1.96u
wrdata dout.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

* Supply power over the converting cycles of the first conversion, from R1 to
* DVALID. These cycles draw 0.25% more than the frame average, so the figure
* bounds the power at 500 kS/s from above.
let level = v(vdd)[0]/2
meas tran valid_first when v(dvalid)=$&level rise=1
let first_residue = valid_first - 5.5*clock_period
meas tran supply_current avg i(vdd) from=$&first_residue to=$&valid_first
let supply_power_mw = -1000*supply_current*v(vdd)[0]
print supply_power_mw
rusage time
.endc

.end
