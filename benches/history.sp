decision one LSB from the tap right after a decision the other way
* Frames of 20 ns with the decision 4 ns in. The probe is 20 LSB below the tap, then 1 LSB above it,
* then 20 LSB above, then 1 LSB below, so frames 2 and 4 follow a decision of the opposite sign.
* The probe is stepped while the latch tracks, 16 ns into each frame, at the bottom and the top of the range.
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpwrb pwrb 0 0
rh1 vdd half 100k
rh2 half 0 100k
vtck tcks 0 pulse(0 {vdd} 4n 100p 100p 11.1n 20n)
rtck tcks tck 50
vrun runs 0 pwl(0 0 0.45n 0 0.55n {vdd})
rrun runs run 50
vlat lats 0 {vdd}
rlat lats lat 50

* code 26 at vrefm 0 V, or code 230 at vrefm 0.3 V: bits 1, 3, 4 and, at the top, 5, 6 and 7
vcode cs 0 {vdd}
vupper us 0 {upper}
rc0 0 r0 50
rc1 cs r1 50
rc2 0 r2 50
rc3 cs r3 50
rc4 cs r4 50
rc5 us r5 50
rc6 us r6 50
rc7 us r7 50
vrp vrp 0 {bottom + 0.2}
vrm vrm 0 {bottom}
rrp vrp vrefp 50
rrm vrm vrefm 50

.param tap_level = 0.0203
.param bottom = 0
.param upper = 0
.param lsb = {0.2 / 256}
vprobe ps 0 pwl(0 {tap_level - 20 * lsb} 16n {tap_level - 20 * lsb} 16.2n {tap_level + lsb}
+ 36n {tap_level + lsb} 36.2n {tap_level + 20 * lsb} 56n {tap_level + 20 * lsb} 56.2n {tap_level - lsb})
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
.save v(cmp) v(half) v(tap) v(probe) v(xlatch.gp) v(xlatch.gm) v(xlatch.clke)
.control
set num_threads=1
let lsb = 0.2 / 256
let wrong = 0
let checked = 0
let smallest = 1e3
let pass = 0
foreach case bottom top
  if pass = 1
    let level = 2 * v(half)[0]
    alterparam bottom = 0.3
    alterparam upper = $&level
    reset
  end

  * the probe steps are placed about the tap's own dc level
  op
  let tap = v(tap)
  alterparam tap_level = $&tap
  reset
  tran 100p 75n

  let swing = v(half)[0]
  let held = v(xlatch.gp) - v(xlatch.gm)
  foreach frame 1 2 3
    let start = $frame * 20n + 4n
    let stop = $frame * 20n + 14.4n
    let decided = -1
    let tail = -1
    let overdrive = -1e3
    meas tran decided find v(cmp) at=$&stop
    meas tran tail when v(xlatch.clke)=$&swing rise=1 from=$&start
    if tail > 0
      meas tran overdrive find held at=$&tail
    end
    if decided = -1 or tail = -1 or overdrive = -1e3
      let wrong = wrong + 1
      echo $case frame $frame: no decision found
    else
      let expect = 1
      if $frame = 3
        let expect = 0
      end
      let judged = 1
      if $frame = 2
        let judged = 0
      end
      let high = 0
      if decided > swing
        let high = 1
      end
      let odl = overdrive / lsb
      echo $case frame $frame: held $&odl LSB as the tail turns on, cmp $&high
      if judged = 1
        if high = expect
          let checked = checked + 1
        else
          let wrong = wrong + 1
        end
        if abs(odl) < smallest
          let smallest = abs(odl)
        end
      end
    end
  end
  let pass = pass + 1
end

if pass = 2 and checked + wrong = 4
  echo wrong = $&wrong
  echo held_lsb = $&smallest
end
.endc
.end
