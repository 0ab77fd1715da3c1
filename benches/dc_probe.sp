front-end systematic error with a dc probe, deciding every frame
* The probe level at which the decision at code c changes is bisected, one short three-frame run a step.
* The first frame decides at code c-1 as in an ascending sweep. Code c is loaded while lat is high and is
* compared twice, and only the second comparison counts, as in the sequencer.
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpwrb pwrb 0 0
rh1 vdd half 100k
rh2 half 0 100k

* decisions at 4, 24 and 44 ns, resets at 15.2, 35.2 and 55.2 ns
vtck tcks 0 pulse(0 {vdd} 4n 100p 100p 11.1n 20n)
rtck tcks tck 50
vrun runs 0 pwl(0 0 0.45n 0 0.55n {vdd})
rrun runs run 50
vlat lats 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0 34.95n 0 35.05n {vdd}
+ 39.95n {vdd} 40.05n 0)
rlat lats lat 50

* code c-1 = xxxx0111 until 14 ns, then c = xxxx1000; the upper bits come from vupper
vlow lows 0 pwl(0 {vdd} 13.95n {vdd} 14.05n 0)
vhigh highs 0 pwl(0 0 13.95n 0 14.05n {vdd})
vupper ups 0 0
rb0 lows r0 50
rb1 lows r1 50
rb2 lows r2 50
rb3 highs r3 50
rb4 ups r4 50
rb5 ups r5 50
rb6 ups r6 50
rb7 ups r7 50

vrp vrp 0 0.2
vrm vrm 0 0
rrp vrp vrefp 50
rrm vrm vrefm 50
vprobe ps 0 0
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
.save v(cmp) v(half)
.control
set num_threads=1
let lsb = 0.2 / 256
let worst = -1
let found = 0
let bad = 0

* bottom: vrefm 0 V, code 8 (6.25 mV); top: vrefm 0.3 V, code 248 (0.494 V)
foreach case bottom top
  if found = 1
    alter vrm dc = 0.3
    alter vrp dc = 0.5
    let level = 2 * v(half)[0]
    alter vupper dc = $&level
    let ideal = 0.3 + 248 * lsb
  else
    let ideal = 8 * lsb
  end

  let low = -4
  let high = 4
  let step = 0
  while step < 10
    if step = 0
      let offset = low
    end
    if step = 1
      let offset = high
    end
    if step > 1
      let offset = (low + high) / 2
    end
    let probe = ideal + offset * lsb
    alter vprobe dc = $&probe
    tran 100p 54.6n

    let first = -1
    let decided = -1
    meas tran first find v(cmp) at=14.4n
    meas tran decided find v(cmp) at=54.4n
    let swing = v(half)[0]
    if first = -1 or decided = -1
      let bad = bad + 1
    end
    if step = 0 and decided > swing
      let bad = bad + 1
    end
    if step = 1 and decided < swing
      let bad = bad + 1
    end
    if step > 1
      if decided > swing
        let high = offset
      else
        let low = offset
      end
    end
    let step = step + 1
  end

  let error = (low + high) / 2
  echo error_{$case}_lsb = $&error
  if abs(error) > worst
    let worst = abs(error)
  end
  let found = found + 1
end

if bad = 0 and found = 2
  echo error_lsb = $&worst
else
  echo the transition was not bracketed within 4 LSB, or a decision failed
end
.endc
.end
