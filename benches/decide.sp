latch decision at delay code 127
* the probe sits one LSB above the tap, at the bottom (vrefm 0 V, code 0) and at the top (vrefm 0.3 V, code 255)
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpwrb pwrb 0 0
rh1 vdd half 100k
rh2 half 0 100k

* clocks and reset through 50 Ohm, 100 ps edges
vtck tcks 0 pulse(0 {vdd} 12.85n 100p 100p 1.65n 20n)
rtck tcks tck 50
vrun runs 0 pwl(0 0 1.95n 0 2.05n {vdd})
rrun runs run 50
vlat lats 0 {vdd}
rlat lats lat 50

* reference code, all bits low or all high
vcode cs 0 0
rc0 cs r0 50
rc1 cs r1 50
rc2 cs r2 50
rc3 cs r3 50
rc4 cs r4 50
rc5 cs r5 50
rc6 cs r6 50
rc7 cs r7 50
vrp vrp 0 0.2
vrm vrm 0 0
rrp vrp vrefp 50
rrm vrm vrefm 50
vprobe ps 0 0.00078125
rprobe ps probe 50

xladder vdd 0 pwr pwrb lat r0 r1 r2 r3 r4 r5 r6 r7 vrefp vrefm tap ft_ladder
xpp vdd 0 pwr pwrb probe inp ibfp ft_pfe
xpr vdd 0 pwr pwrb tap inm ibfr ft_pfe
xlatch vdd 0 run tck inp inm cmp ft_latch
ccmp cmp 0 5f

* bias block, fed 10 uA from a pfet mirror on vdd
iref bp 0 10u
xmd bp bp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
xmo ibias bp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
xbias vdd 0 ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias

* The latch's regeneration nodes hold less charge than the default chgtol of 1e-14 C, so without a smaller one
* the truncation control lets a step run through the decision and the integration error picks the result.
.options chgtol=1e-16
.save v(cmp) v(tck) v(half) v(inp) v(inm)
.control
set num_threads=1
let worst = 1e3
let lowest = 1e3
let highest = -1e3
let done = 0
let pass = 0
foreach case bottom top
  if pass > 0
    alter vrm dc = 0.3
    alter vrp dc = 0.5
    alter vprobe dc = 0.5
    let level = 2 * v(half)[0]
    alter vcode dc = $&level
  end

  * nothing moves before tck, so only the decision needs the fine step
  tran 100p 14.6n
  let tclk = -1
  let tdec = -1
  let vinp = -1
  let vinm = -1
  meas tran tclk when v(tck)=v(half) rise=1
  meas tran tdec when v(cmp)=v(half) rise=1
  meas tran vinp find v(inp) at=12.8n
  meas tran vinm find v(inm) at=12.8n

  if tclk > 0 and tdec > tclk and vinp > 0 and vinm > 0
    let margin = (14.5e-9 - tdec) * 1e9
    let delay = (tdec - tclk) * 1e9
    echo $case: inputs $&vinp $&vinm V, decision $&delay ns after tck
    echo margin_{$case}_ns = $&margin
    if margin < worst
      let worst = margin
    end
    if vinp < lowest
      let lowest = vinp
    end
    if vinm < lowest
      let lowest = vinm
    end
    if vinp > highest
      let highest = vinp
    end
    if vinm > highest
      let highest = vinm
    end
    let done = done + 1
  else
    echo $case: no decision in the right direction before the reset
  end
  let pass = pass + 1
end

if done = 2
  echo margin_ns = $&worst
  echo input_low_v = $&lowest
  echo input_high_v = $&highest
end
.endc
.end
