front-end current with en low
* core_en low as the clock generator leaves it: pwr, run, lat and tck low, pwrb high, codes all low.
* Each block has its own supply, and the reference, probe and ibias pins are counted too.
vbias vddb 0 {vdd}
vfollow vddf 0 {vdd}
vlatch vddl 0 {vdd}
vladder vddr 0 {vdd}
vpwr pwrs 0 0
rpwr pwrs pwr 50
vpwrb pwrbs 0 {vdd}
rpwrb pwrbs pwrb 50
vrun runs 0 0
rrun runs run 50
vtck tcks 0 0
rtck tcks tck 50
vlat lats 0 0
rlat lats lat 50
vcode cs 0 0
rc0 cs r0 50
rc1 cs r1 50
rc2 cs r2 50
rc3 cs r3 50
rc4 cs r4 50
rc5 cs r5 50
rc6 cs r6 50
rc7 cs r7 50

* pins through 50 Ohm, vrefm at the top of its range
vrp vrp 0 0.5
vrm vrm 0 0.3
rrp vrp vrefp 50
rrm vrm vrefm 50
vprobe ps 0 0.5
rprobe ps probe 50

xladder vddr 0 pwr pwrb lat r0 r1 r2 r3 r4 r5 r6 r7 vrefp vrefm tap ft_ladder
xpp vddf 0 pwr pwrb probe inp ibfp ft_pfe
xpr vddf 0 pwr pwrb tap inm ibfr ft_pfe
xlatch vddl 0 run tck inp inm cmp ft_latch
ccmp cmp 0 5f

* bias block; the bench's own 10 uA mirror sits on a separate supply and its pin current is counted
vmirror vddm 0 {vdd}
iref bp 0 10u
xmd bp bp vddm vddm sky130_fd_pr__pfet_01v8 W=4 L=2
xmo ibm bp vddm vddm sky130_fd_pr__pfet_01v8 W=4 L=2
vibias ibm ibias 0
xbias vddb 0 ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias

.save i(vbias) i(vfollow) i(vlatch) i(vladder) i(vrp) i(vrm) i(vprobe) i(vibias)
.control
set num_threads=1

* a static run from the operating point, so a node the operating point left undecided can settle
tran 1n 40n
let total = 0
let done = 0
* a measure that fails leaves its marker, and the total is then not printed
foreach part vbias vfollow vlatch vladder vrp vrm vprobe vibias
  let current = 1
  meas tran current avg i($part) from=20n to=40n
  if current ne 1
    let ua = 1e6 * abs(current)
    echo {$part}_ua = $&ua
    let total = total + ua
    let done = done + 1
  end
end
if done = 8
  echo total_ua = $&total
end
.endc
.end
