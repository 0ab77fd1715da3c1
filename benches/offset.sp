comparator input offset, follower pair and latch
* An operating point first finds the probe level at which the two follower outputs are equal. The probe is then
* bisected within 48 mV of that level, one decision per short transient, and the offset is the probe less the tap
* where cmp changes, so the ladder's own error is left out. The follower part and the rest are printed apart.
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpwrb pwrb 0 0
rh1 vdd half 100k
rh2 half 0 100k

* one decision, tck at 1.5 ns; run is high from the start so the latch tracks in the operating point
vtck tcks 0 pwl(0 0 1.45n 0 1.55n {vdd})
rtck tcks tck 50
vrun runs 0 {vdd}
rrun runs run 50
vlat lats 0 {vdd}
rlat lats lat 50

* reference at code 128 between 0.15 V and 0.35 V
vlow low 0 0
vhigh high 0 {vdd}
vrp vrp 0 0.35
vrm vrm 0 0.15
rrp vrp vrefp 50
rrm vrm vrefm 50
vprobe ps 0 0.25
rprobe ps probe 50

xladder vdd 0 pwr pwrb lat low low low low low low low high vrefp vrefm tap ft_ladder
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
.save v(cmp) v(half) v(probe) v(tap) v(inp) v(inm)
.control
set num_threads=1

* follower part: the probe step that brings the follower outputs together, by a two-point operating point
let tap0 = 0
let split0 = 0
let gain = 0
let follower = -1
let centre = 0
let low = -48m
let high = 48m
let difflow = 0
let diffhigh = 0
let runs = 0
let bad = 0
let step = 0
let level = 0
let probe = 0
let decided = -1
let diff = -1
let swing = 0
op
let tap0 = v(tap)
let split0 = v(inp) - v(inm)
alter vprobe dc = 0.26
op
let gain = (v(inp) - v(inm) - split0) / 0.01
if gain > 0.5
  let follower = split0 / gain
end
let centre = tap0 - follower
if follower = -1
  let bad = 1
end

* both ends first, then halve the bracket
while step < 11
  if step = 0
    let level = low
  end
  if step = 1
    let level = high
  end
  if step > 1
    let level = (low + high) / 2
  end
  let probe = centre + level
  alter vprobe dc = $&probe
  tran 100p 3n
  let input = v(probe) - v(tap)

  let decided = -1
  let diff = -1
  meas tran decided find v(cmp) at=2.9n
  meas tran diff find input at=1.4n
  let swing = v(half)[0]
  if decided = -1 or diff = -1
    let bad = bad + 1
  end
  let runs = runs + 1

  if step = 0 and decided > swing
    let bad = bad + 1
  end
  if step = 1 and decided < swing
    let bad = bad + 1
  end
  if step = 0
    let difflow = diff
  end
  if step = 1
    let diffhigh = diff
  end
  if step > 1
    if decided > swing
      let high = level
      let diffhigh = diff
    else
      let low = level
      let difflow = diff
    end
  end
  let step = step + 1
end

if bad = 0 and runs = 11
  let mv = 1e3 * (difflow + diffhigh) / 2
  let fmv = -1e3 * follower
  let rest = mv - fmv
  echo follower_mv = $&fmv
  echo latch_mv = $&rest
  echo offset_mv = $&mv
else
  echo offset not bracketed within 48 mV of the follower balance, or a decision failed
end
.endc
.end
