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
* The op-amp outputs are modelled by 1 kohm with 1.5 pF per side.
vinp    insrcp  0  {vcm}
vinn    insrcn  0  {vcm}
rinp    insrcp  vinp  5k
rinn    insrcn  vinn  5k

* The differential input is set by alter for each decision of the search.
vramp   ramp    0  0
bopp    opsrcp  0  v = {vcm} + v(ramp) / 2
bopn    opsrcn  0  v = {vcm} - v(ramp) / 2
rop     opsrcp  outp  1k
ron     opsrcn  outn  1k
cop     outp    0  1.5p
con     outn    0  1.5p

* ------------------------------------------------------------------------------
* Control drivers
* ------------------------------------------------------------------------------
* STROBE rises every 83.3 ns for 10 ns, first at 40 ns. SGN is held by alter
* through each run. Each driver input
* carries 20 fF of wiring, because 50 ohm on a bare cell input (0.15 ps) stops
* some mismatch samples with 'timestep too small'.
vstb    stbsrc  0  pulse(0 {vdd} 40n 1n 1n 10n 83.3333n)

* Breakpoints every 0.25 ns over each strobe rise. A 0.5 ns step that landed
* in the rise was rejected and never recovered in one mismatch sample, which
* stopped with timestep too small at node vrefp. The sources touch no node of
* the sub-ADC.
vbreak1 break1  0  pulse(0 1 40n 0.25n 0.25n 0.25n 83.3333n)
vbreak2 break2  0  pulse(0 1 41n 0.25n 0.25n 0.25n 83.3333n)
rbreak1 break1  0  1k
rbreak2 break2  0  1k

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
save v(h) v(l) v(vdd) v(refsrcp) v(refsrcn) v(vocm) v(xdut.vthh) v(xdut.vthl) i(vsup)

* ------------------------------------------------------------------------------
* Taps and supply over three strobes at zero input
* ------------------------------------------------------------------------------
tran 0.5n 250n
meas tran supply_current avg i(vsup) from=40n to=250n
let supply_power_uw = -supply_current * v(vdd)[0] * 1e6
print supply_power_uw

linearize v(vdd) v(refsrcp) v(refsrcn) v(vocm) v(xdut.vthh) v(xdut.vthl)
let step = 0.5n
let supply = v(vdd)[0]
let span = v(refsrcp)[0] - v(refsrcn)[0]
let bottom = v(refsrcn)[0]
let tap_error_mv = 0
let k = 0
while k lt 3
  let before = floor((40n + k * 83.3333n - 1n) / step + 0.5)
  let high_tap = abs(1e3 * (v(xdut.vthh)[before] - bottom - 0.625 * span))
  let middle_tap = abs(1e3 * (v(vocm)[before] - bottom - 0.5 * span))
  let low_tap = abs(1e3 * (v(xdut.vthl)[before] - bottom - 0.375 * span))
  let tap_error_mv = tap_error_mv + (high_tap - tap_error_mv) * (high_tap gt tap_error_mv)
  let tap_error_mv = tap_error_mv + (middle_tap - tap_error_mv) * (middle_tap gt tap_error_mv)
  let tap_error_mv = tap_error_mv + (low_tap - tap_error_mv) * (low_tap gt tap_error_mv)
  let k = k + 1
end
print tap_error_mv

* ------------------------------------------------------------------------------
* Thresholds by bisection
* ------------------------------------------------------------------------------
* Each decision is a fresh run with the input held, read 20 ns after the first
* strobe. Nine halvings of a 250 mV bracket leave 0.5 mV, and the threshold is
* taken at the bracket's middle. A threshold outside its bracket ends at an
* edge, 125 mV or more from its target, so it fails its row. The search runs
* in a plot of its own, and each decision crosses over as a variable.
set span = "$&span"
set supply = "$&supply"
setplot new
set search_plot = $curplot
let span = $span
let bracket_low = vector(3)
let bracket_high = vector(3)
let bracket_low[0] = 0
let bracket_high[0] = 0.25
let bracket_low[1] = -0.25
let bracket_high[1] = 0
let bracket_low[2] = -0.125
let bracket_high[2] = 0.125
let found = vector(3)
let search = 0
while search lt 3
  set probe = h
  if search eq 1
    set probe = l
  end
  if search eq 2
    alter vsgn dc = $supply
  end
  let lower = bracket_low[search]
  let upper = bracket_high[search]
  let halving = 0
  while halving lt 9
    let middle = (lower + upper) / 2
    alter vramp dc = $&middle
    tran 0.5n 60n
    let last = length(v(h)) - 1
    let decided = v($probe)[last] gt v(vdd)[0] / 2
    set decided = "$&decided"
    set decision_plot = $curplot
    setplot $search_plot
    destroy $decision_plot
    if $decided
      let upper = middle
    else
      let lower = middle
    end
    let halving = halving + 1
  end
  let found[search] = (lower + upper) / 2
  let search = search + 1
end

let high_threshold_error_mv = 1e3 * (found[0] - span / 4)
let low_threshold_error_mv = 1e3 * (found[1] + span / 4)
let sign_threshold_error_mv = 1e3 * found[2]
print high_threshold_error_mv low_threshold_error_mv sign_threshold_error_mv
rusage time
.endc

.end
