bootstrap bench
* ==============================================================================
* bootstrap.sp  Bootstrapped switch on-resistance and device stress
* ==============================================================================

.include ../circuits/bootstrap_switch.sp

* ------------------------------------------------------------------------------
* Supplies and top plates
* ------------------------------------------------------------------------------

Vsupply       vdd     0       {vdd}
Vtop          vcmi    0       0.25

* ------------------------------------------------------------------------------
* Input and controls
* ------------------------------------------------------------------------------
* Tracking at 0.25 V, tracking on a ramp from 0.24 to 0.96 V for the Ron sweep,
* then tracking at 0.95 V, each window 1.25 us after 0.75 us of recharge.

Vin_source    vin_src 0       pwl(0 0.25 3.0u 0.25 3.05u 0.24 4.2u 0.96 4.25u 0.95)
Rin_source    vin_src vin     5k

Ven_source    en_src  0       pwl(0 0 1u 0 1.001u {vdd} 2.25u {vdd} 2.251u 0 3u 0 3.001u {vdd}
+                              4.25u {vdd} 4.251u 0 5u 0 5.001u {vdd} 6.25u {vdd} 6.251u 0)
Ren_source    en_src  en_in   50
Xen_driver    en      en_in   vdd     0       sg13g2_buf_1

Vpd_source    pd_src  0       pwl(0 0 0.5u 0 0.501u {vdd})
Rpd_source    pd_src  pd_in   50
Xpd_driver    pd      pd_in   vdd     0       sg13g2_inv_1

* Solver breakpoints every 0.5 ns for 8 ns after each edge of EN, so the step
* stays short while the boost capacitor recharges. With longer steps the gear
* method overshoots VDD there by about 1 mV, which reads as stress on the
* devices across the capacitor. The sources drive dummy resistors only.
Vbreak1       break1  0       pulse(0 1 1.0013u 0.5n 0.5n 0.5n 2n 4)
Vbreak2       break2  0       pulse(0 1 2.2513u 0.5n 0.5n 0.5n 2n 4)
Vbreak3       break3  0       pulse(0 1 3.0013u 0.5n 0.5n 0.5n 2n 4)
Vbreak4       break4  0       pulse(0 1 4.2513u 0.5n 0.5n 0.5n 2n 4)
Vbreak5       break5  0       pulse(0 1 5.0013u 0.5n 0.5n 0.5n 2n 4)
Vbreak6       break6  0       pulse(0 1 6.2513u 0.5n 0.5n 0.5n 2n 4)
Rbreak1       break1  0       1k
Rbreak2       break2  0       1k
Rbreak3       break3  0       1k
Rbreak4       break4  0       1k
Rbreak5       break5  0       1k
Rbreak6       break6  0       1k

* ------------------------------------------------------------------------------
* Switch and capacitors
* ------------------------------------------------------------------------------

Xbs           vin bs1 bs2 bf en pd vdd 0 bootstrap_switch

Xcs1_a        vcmi    bs1     cap_cmim w=9.08u l=9.08u
Xcs1_b        vcmi    bs1     cap_cmim w=9.08u l=9.08u
Xcs2_a        vcmi    bs2     cap_cmim w=9.08u l=9.08u
Xcs2_b        vcmi    bs2     cap_cmim w=9.08u l=9.08u
Xcf_a         vcmi    bf      cap_cmim w=9.08u l=9.08u
Xcf_b         vcmi    bf      cap_cmim w=9.08u l=9.08u
Xcf_c         vcmi    bf      cap_cmim w=9.08u l=9.08u
Xcf_d         vcmi    bf      cap_cmim w=9.08u l=9.08u
Xwire_s1      bs1     0       cparasitic c=5f
Xwire_s2      bs2     0       cparasitic c=5f
Xwire_f       bf      0       cparasitic c=10f
Xwire_vin     vin     0       cparasitic c=20f

* ------------------------------------------------------------------------------
* Ron test currents
* ------------------------------------------------------------------------------
* Each current leaves VIN and returns through its own switch, so the 5 kohm
* source carries none of it.

Itest_s1      vin     bs1     pwl(0 0 3.04u 0 3.045u 50u  4.22u 50u  4.225u 0)
Itest_s2      vin     bs2     pwl(0 0 3.04u 0 3.045u 50u  4.22u 50u  4.225u 0)
Itest_f       vin     bf      pwl(0 0 3.04u 0 3.045u 100u 4.22u 100u 4.225u 0)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save i(vsupply) v(bs1) v(bs2) v(bf) v(vin) v(vdd) v(xbs.boost) v(xbs.top) v(xbs.bottom)
+ v(xbs.control) v(xbs.cascode) v(xbs.on) v(xbs.ground) v(xbs.drain)
tran 15.625p 6.5u 0 1n

* On-resistance over the ramp, VIN 0.25 to 0.95 V
meas tran t_low  when v(vin)=0.25 rise=1 td=3.02u
meas tran t_high when v(vin)=0.95 rise=1 td=3.02u
let ron_s1 = (v(bs1)-v(vin))/50u
let ron_s2 = (v(bs2)-v(vin))/50u
let ron_f  = (v(bf)-v(vin))/100u
meas tran ron_s1_max max ron_s1 from=$&t_low to=$&t_high
meas tran ron_s2_max max ron_s2 from=$&t_low to=$&t_high
meas tran ron_f_max  max ron_f  from=$&t_low to=$&t_high
let ron_max_ohm = ron_s1_max
if ron_s2_max > ron_max_ohm
  let ron_max_ohm = ron_s2_max
end
if ron_f_max > ron_max_ohm
  let ron_max_ohm = ron_f_max
end

* Boost held over the tracking window at 0.95 V
let overdrive = v(xbs.boost)-v(vin)
meas tran boost_start find overdrive at=5.1u
meas tran boost_end   find overdrive at=6.2u
let boost_v = boost_end
let droop_mv = (boost_start - boost_end)*1e3
meas tran supply avg i(vsupply) from=3u to=5u
let bootstrap_power_uw = -supply*v(vdd)[0]*1e6
print ron_max_ohm ron_s1_max ron_s2_max ron_f_max boost_v droop_mv bootstrap_power_uw

* Largest VGS, VGD or VDS of each transistor of the block; the kit cells are
* left out, since they run from the rails as the kit rates them. Logic edges
* overshoot the rails for tens of picoseconds, so the figure is the largest
* stress that one device holds for 0.5 ns (32 samples of 15.625 ps). The raw
* peak is printed too.
linearize
define vmax(a,b) ((a)+(b)+abs((a)-(b)))/2
define vmin(a,b) ((a)+(b)-abs((a)-(b)))/2
define dev(d,g,s) vmax(abs((d)-(g)), vmax(abs((g)-(s)), abs((d)-(s))))
let stress1  = dev(v(vin),                v(xbs.boost),          v(bs1))
let stress2  = dev(v(vin),                v(xbs.boost),          v(bs2))
let stress3  = dev(v(vin),                v(xbs.boost),          v(bf))
let stress4  = dev(v(xbs.bottom),         v(xbs.ground),         0)
let stress5  = dev(v(xbs.top),            v(xbs.boost),          v(vdd))
let stress6  = dev(v(xbs.boost),          v(xbs.control),        v(xbs.top))
let stress7  = dev(v(xbs.bottom),         v(xbs.boost),          v(vin))
let stress8  = dev(v(xbs.control),        v(xbs.boost),          v(xbs.top))
let stress9  = dev(v(xbs.control),        v(xbs.on),             v(xbs.bottom))
let stress10 = dev(v(xbs.control),        v(xbs.boost),          v(xbs.bottom))
let stress11 = dev(v(xbs.boost),          v(vdd),                v(xbs.cascode))
let stress12 = dev(v(xbs.cascode),        v(xbs.drain),          0)
let stress_peak_v = 0
let stress_held = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let held = stress$k
  if vecmax(held) > stress_peak_v
    let stress_peak_v = vecmax(held)
  end
  let step = 1
  while step < 32
    let last = length(held) - 1
    let held = vmin(held[0,last-step], held[step,last])
    let step = step*2
  end
  if vecmax(held) > stress_held
    let stress_held = vecmax(held)
  end
end
let stress_max_v = stress_held
print stress_max_v stress_peak_v
rusage time
.endc

.end
