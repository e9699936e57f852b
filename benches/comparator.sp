comparator decision time at 1 mV overdrive
* ==============================================================================
* comparator.sp  Upper comparator decision time in the sub-ADC
* ==============================================================================

.include ../circuits/sub_adc.sp

.param lead = 0.105
.param level = 0.125

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vsup    vdd     0  {vdd}
vdrv    vdrv    0  {vdd}

vrefp   refsrcp 0  {vrefp}
vrefn   refsrcn 0  {vrefn}
rrefp   refsrcp vrefp  25
rrefn   refsrcn vrefn  25
crefp   vrefp   0  1n
crefn   vrefn   0  1n

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The first strobe decides on lead and the second on level, so the output
* latch must flip at the second.
vinp    insrcp  0  {vcm}
vinn    insrcn  0  {vcm}
rinp    insrcp  vinp  5k
rinn    insrcn  vinn  5k

vramp   ramp    0  pwl(0 {lead} 60n {lead} 62n {level})
bopp    opsrcp  0  v = {vcm} + v(ramp) / 2
bopn    opsrcn  0  v = {vcm} - v(ramp) / 2
rop     opsrcp  outp  1k
ron     opsrcn  outn  1k
cop     outp    0  1.5p
con     outn    0  1.5p

* ------------------------------------------------------------------------------
* Control drivers
* ------------------------------------------------------------------------------
* Each driver input carries 20 fF of wiring, because 50 ohm on a bare cell
* input (0.15 ps) stops some mismatch samples with 'timestep too small'.
vstb    stbsrc  0  pulse(0 {vdd} 40n 1n 1n 10n 83.3333n)
rstb    stbsrc  stbin  50
xwstb   stbin   0  cparasitic  c=20f
xstb    strobe  stbin  vdrv  0  sg13g2_buf_2

vsgn    sgnsrc  0  0
rsgn    sgnsrc  sgnin  50
xwsgn   sgnin   0  cparasitic  c=20f
xsgnb   sgnb    sgnin  vdrv  0  sg13g2_inv_1
xsgn    sgn     sgnb   vdrv  0  sg13g2_inv_1

vtrk    trksrc  0  0
rtrk    trksrc  trkin  50
xwtrk   trkin   0  cparasitic  c=20f
xtrkb   trkb    trkin  vdrv  0  sg13g2_inv_1
xtrk    trk     trkb   vdrv  0  sg13g2_inv_1

vpd     pdsrc   0  0
rpd     pdsrc   pdin  50
xwpd    pdin    0  cparasitic  c=20f
xpd     pd      pdin   vdrv  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Sub-ADC and loads
* ------------------------------------------------------------------------------
xdut    vinp vinn outp outn vrefp vrefn vocm trk trkb sgn sgnb strobe h l pd vdd 0  sub_adc

xhla    hla  h  vdrv  0  sg13g2_inv_1
xhlb    hlb  h  vdrv  0  sg13g2_inv_1
xlla    lla  l  vdrv  0  sg13g2_inv_1
xllb    llb  l  vdrv  0  sg13g2_inv_1
xwh     h     0  cparasitic  c=10f
xwl     l     0  cparasitic  c=10f
xwocm   vocm  0  cparasitic  c=50f
xwvinp  vinp  0  cparasitic  c=50f
xwvinn  vinn  0  cparasitic  c=50f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* The threshold is searched by bisection, once from below and once from above,
* because mismatch moves it by several millivolts. Each trial runs two strobes.
.control
save v(h) v(strobe) v(vdd) v(refsrcp) v(refsrcn)
let steps = 9
let window = 40m
let overdrive = 1m
let rising = 0
let falling = 0
let rise_ns = 0
let fall_ns = 0
let half = 0

* from below: lead under the window, H read after the second strobe
let below = 0.125 - window
let above = 0.125 + window
let n = 0
while n lt steps
  let middle = (below + above) / 2
  let preset = below - 20m
  alterparam lead = $&preset
  alterparam level = $&middle
  reset
  tran 0.2n 140n
  if v(h)[length(v(h)) - 1] gt v(vdd)[0] / 2
    let above = middle
  else
    let below = middle
  end
  let n = n + 1
end
let rising = (below + above) / 2

* from above
let below = 0.125 - window
let above = 0.125 + window
let n = 0
while n lt steps
  let middle = (below + above) / 2
  let preset = above + 20m
  alterparam lead = $&preset
  alterparam level = $&middle
  reset
  tran 0.2n 140n
  if v(h)[length(v(h)) - 1] gt v(vdd)[0] / 2
    let above = middle
  else
    let below = middle
  end
  let n = n + 1
end
let falling = (below + above) / 2

* decisions 1 mV past each threshold
let preset = rising - 20m
let test = rising + overdrive
alterparam lead = $&preset
alterparam level = $&test
reset
tran 0.01n 140n
let half = v(vdd)[0] / 2
meas tran strobe_rise when v(strobe)=half rise=2
meas tran h_rise when v(h)=half rise=1 from=100n
let rise_ns = (h_rise - strobe_rise) * 1e9

let preset = falling + 20m
let test = falling - overdrive
alterparam lead = $&preset
alterparam level = $&test
reset
tran 0.01n 140n
let half = v(vdd)[0] / 2
meas tran strobe_fall when v(strobe)=half rise=2
meas tran h_fall when v(h)=half fall=1 from=100n
let fall_ns = (h_fall - strobe_fall) * 1e9

let decision_ns = rise_ns
if fall_ns gt rise_ns
  let decision_ns = fall_ns
end
let hysteresis_mv = 1e3 * (rising - falling)
let span = v(refsrcp)[0] - v(refsrcn)[0]
let threshold_error_mv = 1e3 * ((rising + falling) / 2 - span / 4)
print decision_ns hysteresis_mv threshold_error_mv
rusage time
.endc

.end
