first decision after a power-down
* Four frames run, then pwr, run and lat fall for 200 ns as when en falls, pwr returns at 280 ns and run
* one frame later. The probe sits 20 LSB on one side of the tap before the power-down and 1 LSB on the
* other side after it. The latch decides in the first three frames after run and in the tenth, which is
* judged. The sequencer uses no decision before the 80th frame, so the tenth is the stricter test.
vdd vdd 0 {vdd}
vpwr pwr 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 280n 0 280.1n {vdd})
vpwrb pwrb 0 pwl(0 0 80n 0 80.1n {vdd} 280n {vdd} 280.1n 0)
rh1 vdd half 100k
rh2 half 0 100k
vtck tcks 0 pwl(0 0 4n 0 4.1n {vdd} 15.2n {vdd} 15.3n 0 24n 0 24.1n {vdd} 35.2n {vdd} 35.3n 0
+ 44n 0 44.1n {vdd} 55.2n {vdd} 55.3n 0 64n 0 64.1n {vdd} 75.2n {vdd} 75.3n 0
+ 304n 0 304.1n {vdd} 315.2n {vdd} 315.3n 0 324n 0 324.1n {vdd} 335.2n {vdd} 335.3n 0
+ 344n 0 344.1n {vdd} 355.2n {vdd} 355.3n 0 464n 0 464.1n {vdd} 475.2n {vdd} 475.3n 0
+ 484n 0 484.1n {vdd} 495.2n {vdd} 495.3n 0)
rtck tcks tck 50
vrun runs 0 pwl(0 0 0.45n 0 0.55n {vdd} 80n {vdd} 80.1n 0 300n 0 300.1n {vdd})
rrun runs run 50
vlat lats 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 300n 0 300.1n {vdd})
rlat lats lat 50

* code 128 between 0.15 V and 0.35 V
vlow low 0 0
vhigh high 0 {vdd}
vrp vrp 0 0.35
vrm vrm 0 0.15
rrp vrp vrefp 50
rrm vrm vrefm 50

.param tap_level = 0.25
.param lsb = {0.2 / 256}
.param before = -20
.param after = 1
vprobe ps 0 pwl(0 {tap_level + before * lsb} 200n {tap_level + before * lsb} 200.2n {tap_level + after * lsb})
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
.save v(cmp) v(half) v(tap) v(xlatch.gp) v(xlatch.gm) v(xlatch.clke)
.control
set num_threads=1
let lsb = 0.2 / 256
let wrong = 0
let judged = 0
let smallest = 1e3
let pass = 0
foreach case falling rising
  if pass = 1
    alterparam before = 20
    alterparam after = -1
    reset
  end
  op
  let tap = v(tap)
  alterparam tap_level = $&tap
  reset
  tran 100p 495n

  let swing = v(half)[0]
  let held = v(xlatch.gp) - v(xlatch.gm)
  let expect = 1
  if pass = 1
    let expect = 0
  end

  * the last frame before the power-down, the first three after it, and the tenth
  foreach start 64n 304n 324n 344n 484n
    let stop = $start + 10.4n
    let decided = -1
    let tail = -1
    let overdrive = -1e3
    meas tran decided find v(cmp) at=$&stop
    meas tran tail when v(xlatch.clke)=$&swing rise=1 from=$start
    if tail > 0
      meas tran overdrive find held at=$&tail
    end
    if decided = -1 or tail = -1 or overdrive = -1e3
      echo $case at $start: no decision found
    else
      let high = 0
      if decided > swing
        let high = 1
      end
      let odl = overdrive / lsb
      echo $case at $start: held $&odl LSB as the tail turns on, cmp $&high
      if $start = 304n
        echo first_{$case}_lsb = $&odl
      end
      if $start > 400n
        let judged = judged + 1
        if high ne expect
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

if judged = 2
  echo wrong = $&wrong
  echo held_lsb = $&smallest
end
.endc
.end
