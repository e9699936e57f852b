Ronta wake-up from power-down, first code after each release
* ==============================================================================
* wake.sp  Power-down release to the first valid code
* ==============================================================================

.include ../circuits/ronta.sp
.include ../circuits/ronta_control_cosim.sp
.include edge_breakpoints.sp

* The first release comes about 1 ns before a rising clock edge after a DC-settled
* sleep, the second about 1 ns after an edge after a short sleep. The input steps
* between the ends of full scale 10 ns before each release, so a bootstrap or
* plate that kept the old input shows in the first code.
.param period   = 166.667n
.param first    = {2.5*period - 1n}
.param sleep    = {first + 12*period}
.param second   = {first + 14*period + 2.5n}
.param low_mv   = -450
.param high_mv  = 450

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
vinp    vinp_source   0  pwl(0 {vcm+low_mv/2000} {first-10n} {vcm+low_mv/2000} {first-9n} {vcm+high_mv/2000}
+                            {second-10n} {vcm+high_mv/2000} {second-9n} {vcm+low_mv/2000})
vinn    vinn_source   0  pwl(0 {vcm-low_mv/2000} {first-10n} {vcm-low_mv/2000} {first-9n} {vcm-high_mv/2000}
+                            {second-10n} {vcm-high_mv/2000} {second-9n} {vcm-low_mv/2000})
rinp    vinp_source   vinp  5k
rinn    vinn_source   vinn  5k
vclk    clk_source    0  pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
xbreak  edge_breakpoints first={period/2} half={period/2}
* clock and PD through 50 ohm into 100 fF of pad and wiring
rclk    clk_source    clk  50
cclk    clk           0  100f
vpd     pd_source     0  pwl(0 {vdd} {first} {vdd} {first+1n} 0 {sleep} 0 {sleep+1n} {vdd} {second} {vdd} {second+1n} 0)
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
save v(vdd) v(pd) v(vinp_source) v(vinn_source) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.outp) v(xdut.outn) v(xdut.vocm) v(xdut.trk) v(xdut.p1e)
* second release plus twelve cycles
tran 2n 4.76u
wrdata dout.txt v(pd) v(vinp_source) v(vinn_source) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0)

* Output common mode at the end of the first residue after each release, R1,
* read at the fall of P1e that follows the first fall of TRK
let half = v(vdd)[0]/2
let first_release = 2.5*166.667n - 1n
let second_release = first_release + 14*166.667n + 2.5n
meas tran track_first when v(xdut.trk)=$&half fall=1 td=$&first_release
meas tran r1_first when v(xdut.p1e)=$&half fall=1 td=$&track_first
meas tran track_second when v(xdut.trk)=$&half fall=1 td=$&second_release
meas tran r1_second when v(xdut.p1e)=$&half fall=1 td=$&track_second
meas tran cm_first_p find v(xdut.outp) at=$&r1_first
meas tran cm_first_n find v(xdut.outn) at=$&r1_first
meas tran cm_first_ocm find v(xdut.vocm) at=$&r1_first
meas tran cm_second_p find v(xdut.outp) at=$&r1_second
meas tran cm_second_n find v(xdut.outn) at=$&r1_second
meas tran cm_second_ocm find v(xdut.vocm) at=$&r1_second
let cm_first = abs((cm_first_p + cm_first_n)/2 - cm_first_ocm)
let cm_second = abs((cm_second_p + cm_second_n)/2 - cm_second_ocm)
let cm_error_mv = 1000*cm_first
if cm_second > cm_first
  let cm_error_mv = 1000*cm_second
end
print cm_error_mv
rusage time
.endc

.end
