Ronta capacitor pair output switches, Ron and device stress
* ==============================================================================
* switch.sp  Ron and stress of the capacitor pair's output switches
* ==============================================================================

.include ../circuits/cap_pair.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd     vdd    0  {vdd}
vrp     vrefp  0  {vrefp}
vrn     vrefn  0  {vrefn}
vcmi    vcmi   0  0.25

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* Power-down to 50 ns charges every boost and resets the digit latch, and PA
* stays low so the latch holds its reset. TRK is high for one cycle and then
* low for 2 us. PS samples for 76.7 ns, leaves a 90 ns gap, and then stays high
* to the end of the 2 us.

.param period  = 166.667n
.param t0      = {50n+period}
.param t_end   = {t0+12*period}
.param plateau = {11*period/6}

vpd     pd     0  pwl(0 {vdd} 50n {vdd} 50.1n 0)
vtrk    trk    0  pwl(0 {vdd} {t0} {vdd} {t0+0.1n} 0 {t_end} 0 {t_end+0.1n} {vdd})
vps     ps     0  pwl(0 0 {t0} 0 {t0+0.1n} {vdd} {t0+76.667n} {vdd} {t0+76.767n} 0
+                     {t0+period} 0 {t0+period+0.1n} {vdd} {t_end} {vdd} {t_end+0.1n} 0)

* ------------------------------------------------------------------------------
* Solver breakpoints
* ------------------------------------------------------------------------------
* Breakpoints every 0.5 ns for 8 ns after each switching edge keep the step
* short while the boost capacitors recharge. With longer steps the solver
* overshoots VDD there by about 1 mV, which reads as stress on every device
* held at VDD. The sources drive dummy resistors and touch no node of the pair.

vbreak1 break1 0  pulse(0 1 {t0+0.3n}              0.5n 0.5n 0.5n 2n 4)
vbreak2 break2 0  pulse(0 1 {t0+76.967n}           0.5n 0.5n 0.5n 2n 4)
vbreak3 break3 0  pulse(0 1 {t0+period+0.3n}       0.5n 0.5n 0.5n 2n 4)
vbreak4 break4 0  pulse(0 1 {t_end+0.3n}           0.5n 0.5n 0.5n 2n 4)
rbreak1 break1 0  1k
rbreak2 break2 0  1k
rbreak3 break3 0  1k
rbreak4 break4 0  1k

* ------------------------------------------------------------------------------
* Output levels
* ------------------------------------------------------------------------------
* OUT moves only while every switch is on, since a falling OUT pulls the gates
* of switches that are off a few mV below VSS. It falls from 0.85 to 0.35 V in
* the short sample and climbs back in 100 mV steps through the long one, so
* the worst level is read late in the 2 us on-time of the Cf switches.

vout    outp   0  pwl(0 0.85 {t0+38n} 0.85 {t0+40n} 0.35
+  {t0+period+1*plateau} 0.35 {t0+period+1*plateau+2n} 0.45
+  {t0+period+2*plateau} 0.45 {t0+period+2*plateau+2n} 0.55
+  {t0+period+3*plateau} 0.55 {t0+period+3*plateau+2n} 0.65
+  {t0+period+4*plateau} 0.65 {t0+period+4*plateau+2n} 0.75
+  {t0+period+5*plateau} 0.75 {t0+period+5*plateau+2n} 0.85)
voutn   outn   outp  0

* 1 mV across each switch from the output to its bottom plate
vb1p    b1p    outp  1m
vb2p    b2p    outp  1m
vbfp    bfp    outp  1m
vb1n    b1n    outn  1m
vb2n    b2n    outn  1m
vbfn    bfn    outn  1m

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------

xdut    sump sumn outp outn vcmi vrefp vrefn b1p b2p bfp b1n b2n bfn
+       ps 0 vdd trk 0 0 dh dl tg pd vdd 0 cap_pair
* op-amp inputs at VCMI, as the input ties hold them
rsp     sump vcmi 10k
rsn     sumn vcmi 10k
cdh     dh   0 5f
cdl     dl   0 5f
ctg     tg   0 20f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vb1p) i(vb2p) i(vbfp) i(vb1n) i(vb2n) i(vbfn) v(outp) v(outn) v(vdd)
+ v(b1p) v(b2p) v(bfp) v(b1n) v(b2n) v(bfn)
+ v(xdut.xosp.boost) v(xdut.xosp.top) v(xdut.xosp.bottom) v(xdut.xosp.control) v(xdut.xosp.cascode)
+ v(xdut.xosp.on) v(xdut.xosp.ground) v(xdut.xosp.drain)
+ v(xdut.xofp.boost) v(xdut.xofp.top) v(xdut.xofp.bottom) v(xdut.xofp.control) v(xdut.xofp.cascode)
+ v(xdut.xofp.on) v(xdut.xofp.ground) v(xdut.xofp.drain)
+ v(xdut.xosn.boost) v(xdut.xosn.top) v(xdut.xosn.bottom) v(xdut.xosn.control) v(xdut.xosn.cascode)
+ v(xdut.xosn.on) v(xdut.xosn.ground) v(xdut.xosn.drain)
+ v(xdut.xofn.boost) v(xdut.xofn.top) v(xdut.xofn.bottom) v(xdut.xofn.control) v(xdut.xofn.cascode)
+ v(xdut.xofn.on) v(xdut.xofn.ground) v(xdut.xofn.drain)
tran 15.625p 2.23u 0 10n
linearize

* Ron 1 ns before the end of each short sample and of each step of the long
* one, at the times of the sources above. The last two probes are the Cf
* plates, whose two switches share the current, so each has 2 mV of it.
let period = 166.667e-9
let t0 = 50e-9 + period
let plateau = 11*period/6
let reads = vector(8)
let reads[0] = t0 + 38e-9 - 1e-9
let reads[1] = t0 + 76.667e-9 - 1e-9
let step = 0
while step < 6
  let reads[step + 2] = t0 + period + (step + 1)*plateau - 1e-9
  let step = step + 1
end
let index = floor(reads/15.625e-12 + 0.5)

let ron_max_ohm = 0
let failed = 0
let column = 0
foreach probe vb1p vb2p vb1n vb2n vbfp vbfn
  let column = column + 1
  let share = 1e-3*(1 + (column gt 4))
  let k = 0
  while k < 8
    let current = -i($probe)[index[k]]
    if current <= 0
      let failed = 1
    end
    let ron = share/current
    if ron > ron_max_ohm
      let ron_max_ohm = ron
    end
    let k = k + 1
  end
end
if failed > 0
  echo a switch carried no current from its bottom plate to OUT at a read
  let ron_max_ohm = 1e9
end

* Largest VGS, VGD or VDS that one transistor of the switch blocks holds for
* 0.5 ns (32 samples). The kit cells are left out, since they run from the
* rails as the kit rates them.
define vmax(a,b) ((a)+(b)+abs((a)-(b)))/2
define vmin(a,b) ((a)+(b)-abs((a)-(b)))/2
define dev(d,g,s) vmax(abs((d)-(g)), vmax(abs((g)-(s)), abs((d)-(s))))
let count = 0
foreach side p n
  foreach bottom b1 b2
    let count = count + 1
    set slot = "$&count"
    let stress$slot = dev(v(out$side), v(xdut.xos{$side}.boost), v({$bottom}{$side}))
  end
  let count = count + 1
  set slot = "$&count"
  let stress$slot = dev(v(out$side), v(xdut.xof{$side}.boost), v(bf$side))
  foreach block xos$side xof$side
    let boost   = v(xdut.{$block}.boost)
    let top     = v(xdut.{$block}.top)
    let bottom  = v(xdut.{$block}.bottom)
    let control = v(xdut.{$block}.control)
    let cascode = v(xdut.{$block}.cascode)
    let charge_n    = dev(bottom,  v(xdut.{$block}.ground), 0)
    let charge_p    = dev(top,     boost,                   v(vdd))
    let connect_p   = dev(boost,   control,                 top)
    let input_n     = dev(bottom,  boost,                   v(out$side))
    let hold_p      = dev(control, boost,                   top)
    let start_n     = dev(control, v(xdut.{$block}.on),     bottom)
    let follow_n    = dev(control, boost,                   bottom)
    let cascode_n   = dev(boost,   v(vdd),                  cascode)
    let discharge_n = dev(cascode, v(xdut.{$block}.drain),  0)
    foreach device charge_n charge_p connect_p input_n hold_p start_n follow_n cascode_n discharge_n
      let count = count + 1
      set slot = "$&count"
      let stress$slot = $device
    end
  end
end

let stress_max_v = 0
let k = 1
while k <= count
  set slot = "$&k"
  let held = stress$slot
  let step = 1
  while step < 32
    let last = length(held) - 1
    let held = vmin(held[0,last-step], held[step,last])
    let step = step*2
  end
  if vecmax(held) > stress_max_v
    let stress_max_v = vecmax(held)
  end
  let k = k + 1
end
* Printed to 0.1 mV, the resolution of reltol=1e-4 at 1.32 V. Devices driven
* from the rails sit at VDD to within a few nV, on either side.
let stress_max_v = floor(stress_max_v*1e4 + 0.5)/1e4
print ron_max_ohm stress_max_v
rusage time
.endc

.end
