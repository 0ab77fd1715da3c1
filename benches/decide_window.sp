latch decision at both ends of its input window
* The latch alone, its inputs one LSB apart at 0.62 V and at 1.42 V, the limits of the latch input rows,
* each behind 1 kOhm and 13 fF in place of a follower. Clocks as in the decide bench.
vdd vdd 0 {vdd}
rh1 vdd half 100k
rh2 half 0 100k

* clocks through 50 Ohm, 100 ps edges
vtck tcks 0 pulse(0 {vdd} 12.85n 100p 100p 1.65n 20n)
rtck tcks tck 50
vrun runs 0 pwl(0 0 1.95n 0 2.05n {vdd})
rrun runs run 50

* inputs
vinp ps 0 0.62078125
vinm ms 0 0.62
rinp ps inp 1k
rinm ms inm 1k
cinp inp 0 13f
cinm inm 0 13f

xlatch vdd 0 run tck inp inm cmp ft_latch
ccmp cmp 0 5f

* The latch's regeneration nodes hold less charge than the default chgtol of 1e-14 C, so without a smaller one
* the truncation control lets a step run through the decision and the integration error picks the result.
.options chgtol=1e-16
.save v(cmp) v(tck) v(half)
.control
set num_threads=1
let worst = 1e3
let done = 0
let pass = 0
foreach case low high
  if pass > 0
    alter vinm dc = 1.42
    alter vinp dc = 1.42078125
  end

  tran 50p 14.6n
  let tclk = -1
  let tdec = -1
  meas tran tclk when v(tck)=v(half) rise=1
  meas tran tdec when v(cmp)=v(half) rise=1

  if tclk > 0 and tdec > tclk
    let margin = (14.5e-9 - tdec) * 1e9
    echo margin_{$case}_ns = $&margin
    if margin < worst
      let worst = margin
    end
    let done = done + 1
  else
    echo $case: no decision in the right direction before the reset
  end
  let pass = pass + 1
end

if done = 2
  echo margin_ns = $&worst
end
.endc
.end
