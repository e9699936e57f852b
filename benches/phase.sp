phase bench
* ==============================================================================
* phase.sp  Phase generator timing, strobe and mode latches
* ==============================================================================

.include ../circuits/phase_generator.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vsupply       vdd_dut 0       {vdd}
Vbench        vdd     0       {vdd}
Vswitch       vswitch 0       0.25

* ------------------------------------------------------------------------------
* Clock and power-down
* ------------------------------------------------------------------------------
* Five cycles at 6 MHz from 20 ns, then the clock stops low and PD is asserted
* at 850 ns to check the power-down state.

Vclk_source   clk_src 0       pwl(0 0 20n 0 21n {vdd} 103.333n {vdd} 104.333n 0
+                              186.667n 0 187.667n {vdd} 270n {vdd} 271n 0
+                              353.333n 0 354.333n {vdd} 436.667n {vdd} 437.667n 0
+                              520n 0 521n {vdd} 603.333n {vdd} 604.333n 0
+                              686.667n 0 687.667n {vdd} 770n {vdd} 771n 0)
Rclk_source   clk_src clk     50

Vpd_source    pd_src  0       pwl(0 0 10n 0 11n {vdd} 850n {vdd} 851n 0)
Rpd_source    pd_src  pd_in   50
Xpd_driver    pd      pd_in   vdd     0       sg13g2_inv_1

* ------------------------------------------------------------------------------
* Mode inputs
* ------------------------------------------------------------------------------
* Each bit changes 2 ns after a falling CLK edge. Values by cycle:
* TRACK 0 1 1 0 1, SIGN 1 0 1 1 0, NULL 0 0 1 1 0, IDLE 1 1 0 0 1, SHORT 0 1 0 1 1

Vtrack_source track_src 0     pwl(0 0 105.333n 0 106.333n {vdd} 438.667n {vdd} 439.667n 0 605.333n 0 606.333n {vdd})
Vsign_source  sign_src  0     pwl(0 {vdd} 105.333n {vdd} 106.333n 0 272n 0 273n {vdd} 605.333n {vdd} 606.333n 0)
Vnull_source  null_src  0     pwl(0 0 272n 0 273n {vdd} 605.333n {vdd} 606.333n 0)
Vidle_source  idle_src  0     pwl(0 {vdd} 272n {vdd} 273n 0 605.333n 0 606.333n {vdd})
Vshort_source short_src 0     pwl(0 0 105.333n 0 106.333n {vdd} 272n {vdd} 273n 0 438.667n 0 439.667n {vdd})
Xtrack_driver track   track_src vdd   0       sg13g2_buf_1
Xsign_driver  sign    sign_src  vdd   0       sg13g2_buf_1
Xnull_driver  nulling null_src  vdd   0       sg13g2_buf_1
Xidle_driver  idle    idle_src  vdd   0       sg13g2_buf_1
Xshort_driver short   short_src vdd   0       sg13g2_buf_1

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------

* The phase latch is a loop through the gap delays, so its starting state is
* given to the operating point: CLK low, P2 active.
.nodeset v(xphase.early1)=0 v(xphase.early2)={vdd} v(xphase.gap1)={vdd} v(xphase.gap2)=0

Xphase        clk pd track sign nulling short idle tga tgb p1 p1b p2 p2b p1e p2e strobe
+             trk trkb sgn sgnb hold holdb tie sht shtb vdd_dut 0 phase_generator

* ------------------------------------------------------------------------------
* Top-plate switch gates of the two capacitor pairs
* ------------------------------------------------------------------------------

Xtga_driver   tga     p2e     vdd     0       sg13g2_buf_4
Xtgb_driver   tgb     p1e     vdd     0       sg13g2_buf_4
Xtga_sw1      vswitch tga     vswitch 0       sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
Xtga_sw2      vswitch tga     vswitch 0       sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
Xtga_sw3      vswitch tga     vswitch 0       sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
Xtga_sw4      vswitch tga     vswitch 0       sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
Xtgb_sw1      vswitch tgb     vswitch 0       sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
Xtgb_sw2      vswitch tgb     vswitch 0       sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
Xtgb_sw3      vswitch tgb     vswitch 0       sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
Xtgb_sw4      vswitch tgb     vswitch 0       sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
* Phases: two inv_4 inputs and 75 fF of wiring, about 100 fF. Strobe: two
* comparator clock inputs. Mode outputs: one gate and 20 fF.

.subckt phase_load IN VDD VSS
Xgate_a       out_a   IN      VDD     VSS     sg13g2_inv_4
Xgate_b       out_b   IN      VDD     VSS     sg13g2_inv_4
Xwire         IN      VSS     cparasitic c=75f
.ends phase_load

.subckt mode_load IN VDD VSS
Xgate         out     IN      VDD     VSS     sg13g2_inv_2
Xwire         IN      VSS     cparasitic c=20f
.ends mode_load

Xload_p1      p1      vdd 0   phase_load
Xload_p1b     p1b     vdd 0   phase_load
Xload_p2      p2      vdd 0   phase_load
Xload_p2b     p2b     vdd 0   phase_load
Xload_p1e     p1e     vdd 0   phase_load
Xload_p2e     p2e     vdd 0   phase_load
Xload_strobe  strobe  vdd 0   phase_load
Xload_trk     trk     vdd 0   mode_load
Xload_trkb    trkb    vdd 0   mode_load
Xload_sgn     sgn     vdd 0   mode_load
Xload_sgnb    sgnb    vdd 0   mode_load
Xload_hold    hold    vdd 0   mode_load
Xload_holdb   holdb   vdd 0   mode_load
Xload_tie     tie     vdd 0   mode_load
Xload_sht     sht     vdd 0   mode_load
Xload_shtb    shtb    vdd 0   mode_load

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(vdd) i(vsupply) v(p1) v(p2) v(p1e) v(p2e) v(p1b) v(p2b) v(tga) v(tgb) v(strobe)
+ v(trk) v(trkb) v(sgn) v(sgnb) v(hold) v(holdb) v(tie) v(sht) v(shtb)
tran 0.1n 1000n 0 0.5n

let half = v(vdd)[0]/2

* Gaps, leads, windows and strobe delays over the five cycles
let nonoverlap_min_ns = 1e3
let nonoverlap_max_ns = 0
let lead_min_ns = 1e3
let lead_max_ns = 0
let window_ns = 1e3
let strobe_delay_ns = 1e3
let complement_skew_ns = 0
let k = 1
while k <= 5
  let kn = k + 1
  let ks = 2*k
  let kt = 2*k - 1
  meas tran gap_a trig v(p1) val=$&half fall=$&k targ v(p2) val=$&half rise=$&k
  meas tran gap_b trig v(p2) val=$&half fall=$&k targ v(p1) val=$&half rise=$&k
  meas tran lead_a trig v(p1e) val=$&half fall=$&k targ v(p1) val=$&half fall=$&k
  meas tran lead_b trig v(p2e) val=$&half fall=$&k targ v(p2) val=$&half fall=$&k
  meas tran window_a trig v(p1) val=$&half rise=$&k targ v(p1e) val=$&half fall=$&k
  meas tran strobe_a trig v(tga) val=$&half fall=$&k targ v(strobe) val=$&half rise=$&kt
  meas tran strobe_b trig v(tgb) val=$&half fall=$&k targ v(strobe) val=$&half rise=$&ks
  meas tran skew_a trig v(p1) val=$&half rise=$&k targ v(p1b) val=$&half fall=$&k
  meas tran skew_b trig v(p1) val=$&half fall=$&k targ v(p1b) val=$&half rise=$&k
  foreach gap gap_a gap_b
    if $gap*1e9 < nonoverlap_min_ns
      let nonoverlap_min_ns = $gap*1e9
    end
    if $gap*1e9 > nonoverlap_max_ns
      let nonoverlap_max_ns = $gap*1e9
    end
  end
  foreach lead lead_a lead_b
    if $lead*1e9 < lead_min_ns
      let lead_min_ns = $lead*1e9
    end
    if $lead*1e9 > lead_max_ns
      let lead_max_ns = $lead*1e9
    end
  end
  if window_a*1e9 < window_ns
    let window_ns = window_a*1e9
  end
  if k < 5
    meas tran window_b trig v(p2) val=$&half rise=$&k targ v(p2e) val=$&half fall=$&kn
    if window_b*1e9 < window_ns
      let window_ns = window_b*1e9
    end
  end
  foreach delay strobe_a strobe_b
    if $delay*1e9 < strobe_delay_ns
      let strobe_delay_ns = $delay*1e9
    end
  end
  foreach skew skew_a skew_b
    if abs($skew)*1e9 > complement_skew_ns
      let complement_skew_ns = abs($skew)*1e9
    end
  end
  let k = k + 1
end

* Mode latches, sampled in the middle of each phase, then in power-down
compose track_bits values 0 1 1 0 1
compose sign_bits  values 1 0 1 1 0
compose null_bits  values 0 0 1 1 0
compose idle_bits  values 1 1 0 0 1
compose short_bits values 0 1 0 1 1
let latch_errors = 0
let k = 0
while k < 5
  foreach offset 50n 130n
    let at = 20n + k*166.667n + $offset
    meas tran trk_now  find v(trk)  at=$&at
    meas tran trkb_now find v(trkb) at=$&at
    meas tran sgn_now  find v(sgn)  at=$&at
    meas tran sgnb_now find v(sgnb) at=$&at
    meas tran hold_now find v(hold) at=$&at
    meas tran holdb_now find v(holdb) at=$&at
    meas tran tie_now  find v(tie)  at=$&at
    meas tran sht_now  find v(sht)  at=$&at
    meas tran shtb_now find v(shtb) at=$&at
    let latch_errors = latch_errors + ((trk_now gt half) ne track_bits[k]) + ((trkb_now gt half) eq track_bits[k])
    let latch_errors = latch_errors + ((sgn_now gt half) ne sign_bits[k]) + ((sgnb_now gt half) eq sign_bits[k])
    let latch_errors = latch_errors + ((hold_now gt half) ne null_bits[k]) + ((holdb_now gt half) eq null_bits[k])
    let latch_errors = latch_errors + ((tie_now gt half) ne idle_bits[k])
    let latch_errors = latch_errors + ((sht_now gt half) ne short_bits[k]) + ((shtb_now gt half) eq short_bits[k])
  end
  let k = k + 1
end

* Power-down with the clock stopped: TRK 1, SGN 0, HOLD 0, TIE 1, SHT 1, STROBE 0
let pd_errors = 0
foreach node trk trkb sgn sgnb hold holdb tie sht shtb strobe p1 p2 p1e p2e p1b p2b
  meas tran level_now find v($node) at=990n
  if (level_now gt 0.05*half*2) and (level_now lt 0.95*half*2)
    let pd_errors = pd_errors + 1
  end
end
foreach node trkb sgn hold shtb strobe
  meas tran level_now find v($node) at=990n
  let pd_errors = pd_errors + (level_now gt half)
end
foreach node trk sgnb holdb tie sht
  meas tran level_now find v($node) at=990n
  let pd_errors = pd_errors + (level_now lt half)
end
let latch_errors = latch_errors + pd_errors

* Gated outputs pulse once in each phase whose bit is set, two per cycle (NULL
* 4, IDLE 6, SHORT 6), so any other count of rising edges is a glitch
let gated_glitches = 0
let high = v(hold) gt half
let last = length(high) - 1
let rises = mean((high[1,last] - high[0,last-1]) gt 0.5)*last
let gated_glitches = gated_glitches + abs(rises - 4)
let high = v(tie) gt half
let rises = mean((high[1,last] - high[0,last-1]) gt 0.5)*last
let gated_glitches = gated_glitches + abs(rises - 6)
let high = v(sht) gt half
let rises = mean((high[1,last] - high[0,last-1]) gt 0.5)*last
let gated_glitches = gated_glitches + abs(rises - 6)
let gated_glitches = floor(gated_glitches + 0.5)

* HOLD and TIE against P2E at the sampling edges of cycles 2 and 0
meas tran hold_skew trig v(p2e) val=$&half fall=4 targ v(hold) val=$&half fall=2
meas tran tie_skew  trig v(p2e) val=$&half fall=2 targ v(tie)  val=$&half fall=3
let hold_skew_ns = hold_skew*1e9
let tie_skew_ns = tie_skew*1e9

meas tran supply avg i(vsupply) from=186.667n to=686.667n
meas tran leak   avg i(vsupply) from=900n to=1000n
let phase_power_uw = -supply*half*2*1e6
let pd_current_na = -leak*1e9

print nonoverlap_min_ns nonoverlap_max_ns lead_min_ns lead_max_ns window_ns strobe_delay_ns
print complement_skew_ns latch_errors gated_glitches hold_skew_ns tie_skew_ns phase_power_uw pd_current_na
rusage time
.endc

.end
