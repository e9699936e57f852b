sub-ADC thresholds on one slow ramp
* ==============================================================================
* sub_adc.sp  Sub-ADC threshold, sign threshold and tap testbench
* ==============================================================================

.include ../circuits/sub_adc.sp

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
* The op-amp outputs are modelled by 1 kohm with 1.5 pF per side. The ramp holds
* nine strobes around each threshold and seven around zero, where SGN is high.
vinp    insrcp  0  {vcm}
vinn    insrcn  0  {vcm}
rinp    insrcp  vinp  5k
rinn    insrcn  vinn  5k

vramp   ramp    0  pwl(0 -0.205
+ 40.5n -0.205  123.8n -0.161  207.2n -0.143  290.5n -0.134  373.8n -0.128
+ 457.2n -0.122  540.5n -0.116  623.8n -0.107  707.2n -0.085  790.5n -0.040
+ 873.8n -0.016  957.2n -0.005  1040.5n 0.000  1123.8n 0.005  1207.2n 0.016
+ 1290.5n 0.040  1373.8n 0.085  1457.2n 0.107  1540.5n 0.116  1623.8n 0.122
+ 1707.2n 0.128  1790.5n 0.134  1873.8n 0.143  1957.2n 0.161  2040.5n 0.205)
bopp    opsrcp  0  v = {vcm} + v(ramp) / 2
bopn    opsrcn  0  v = {vcm} - v(ramp) / 2
rop     opsrcp  outp  1k
ron     opsrcn  outn  1k
cop     outp    0  1.5p
con     outn    0  1.5p

* ------------------------------------------------------------------------------
* Control drivers
* ------------------------------------------------------------------------------
* STROBE rises every 83.3 ns for 10 ns. SGN is high for strobes 10 to 16 and
* changes just after STROBE falls, as at the rise of a phase. Each driver input
* carries 20 fF of wiring, because 50 ohm on a bare cell input (0.15 ps) stops
* some mismatch samples with 'timestep too small'.
vstb    stbsrc  0  pulse(0 {vdd} 40n 1n 1n 10n 83.3333n)
rstb    stbsrc  stbin  50
xwstb   stbin   0  cparasitic  c=20f
xstb    strobe  stbin  vdrv  0  sg13g2_buf_2

vsgn    sgnsrc  0  pwl(0 0 719.2n 0 720.2n {vdd} 1302.5n {vdd} 1303.5n 0)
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

* H and L each feed the digit latches of both capacitor pairs. VINP and VINN
* also carry the off bootstrap switches.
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
.control
save v(outp) v(outn) v(h) v(l) v(vdd) v(refsrcp) v(refsrcn) v(vocm) v(xdut.vthh) v(xdut.vthl) i(vsup)
tran 0.5n 2.1u
meas tran supply_current avg i(vsup) from=40n to=2.04u
let supply_power_uw = -supply_current * v(vdd)[0] * 1e6
print supply_power_uw

linearize v(outp) v(outn) v(h) v(l) v(vdd) v(refsrcp) v(refsrcn) v(vocm) v(xdut.vthh) v(xdut.vthl)
let step = 0.5n
let first = 40.5n
let period = 83.3333n
let count = 25
let sign_first = 9
let sign_last = 15
let half = v(vdd)[0] / 2
let span = v(refsrcp)[0] - v(refsrcn)[0]
let bottom = v(refsrcn)[0]

* input and decisions at each strobe, and tap errors just before it
let vd = vector(count) * 0
let hd = vector(count) * 0
let ld = vector(count) * 0
let tap_error_mv = 0
let k = 0
while k lt count
  let at = floor((first + k * period - 0.5n) / step + 0.5)
  let read = floor((first + k * period + 50n) / step + 0.5)
  let before = floor((first + k * period - 1n) / step + 0.5)
  let vd[k] = v(outp)[at] - v(outn)[at]
  let hd[k] = v(h)[read] gt half
  let ld[k] = v(l)[read] gt half
  let high_tap = abs(1e3 * (v(xdut.vthh)[before] - bottom - 0.625 * span))
  let middle_tap = abs(1e3 * (v(vocm)[before] - bottom - 0.5 * span))
  let low_tap = abs(1e3 * (v(xdut.vthl)[before] - bottom - 0.375 * span))
  let tap_error_mv = tap_error_mv + (high_tap - tap_error_mv) * (high_tap gt tap_error_mv)
  let tap_error_mv = tap_error_mv + (middle_tap - tap_error_mv) * (middle_tap gt tap_error_mv)
  let tap_error_mv = tap_error_mv + (low_tap - tap_error_mv) * (low_tap gt tap_error_mv)
  let k = k + 1
end

* Each threshold lies midway between the last strobe that decided 0 and the
* first that decided 1. One beyond the ramp is put half a step past its end.

* lower threshold from L over the whole ramp
let rise = -1
let k = 0
while k lt count
  if ld[k] gt 0.5 and rise lt 0
    let rise = k
  end
  let k = k + 1
end
if rise lt 0
  let low_threshold = vd[count - 1] + (vd[count - 1] - vd[count - 2]) / 2
else
  if rise eq 0
    let low_threshold = vd[0] - (vd[1] - vd[0]) / 2
  else
    let low_threshold = (vd[rise - 1] + vd[rise]) / 2
  end
end

* upper threshold from H where SGN is low
let rise = -1
let k = 0
while k lt count
  if hd[k] gt 0.5 and rise lt 0 and (k lt sign_first or k gt sign_last)
    let rise = k
  end
  let k = k + 1
end
if rise lt 0
  let high_threshold = vd[count - 1] + (vd[count - 1] - vd[count - 2]) / 2
else
  if rise eq 0
    let high_threshold = vd[0] - (vd[1] - vd[0]) / 2
  else
    let below = rise - 1
    if rise eq sign_last + 1
      let below = sign_first - 1
    end
    let high_threshold = (vd[below] + vd[rise]) / 2
  end
end

* sign threshold from H where SGN is high
let rise = -1
let k = sign_first
while k le sign_last
  if hd[k] gt 0.5 and rise lt 0
    let rise = k
  end
  let k = k + 1
end
if rise lt 0
  let sign_threshold = vd[sign_last] + (vd[sign_last] - vd[sign_last - 1]) / 2
else
  if rise eq sign_first
    let sign_threshold = vd[sign_first] - (vd[sign_first + 1] - vd[sign_first]) / 2
  else
    let sign_threshold = (vd[rise - 1] + vd[rise]) / 2
  end
end

let high_threshold_error_mv = 1e3 * (high_threshold - span / 4)
let low_threshold_error_mv = 1e3 * (low_threshold + span / 4)
let sign_threshold_error_mv = 1e3 * sign_threshold
print high_threshold_error_mv low_threshold_error_mv sign_threshold_error_mv tap_error_mv
rusage time
.endc

.end
