done: the clock generator after the sequencer's done, with en held high
* done rises 3 ns after an fclk edge, as the sequencer's flop drives it, and clears 0.3 ns after
* en falls. The sequencer's own current is read in the power bench.

.param t_on=50n t_done=1003n t_off=1.4u t_stop=1.6u
.csparam t_on={t_on} t_done={t_done} t_off={t_off} t_stop={t_stop}

vdd vdd 0 {vdd}
vdd_clkgen vdd_clkgen 0 {vdd}
vss vss 0 0

vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_off} {vdd} {t_off + 100p} 0)
ren en_src en 50
vdone done_src 0 pwl(0 0 {t_done} 0 {t_done + 200p} {vdd} {t_off + 300p} {vdd} {t_off + 500p} 0)
rdone done_src done 500

.subckt gateload vdd vss in wn=0.42 wp=0.84 cw=1f
* gate load of the next stage and its wire
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xn out in vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Cw in vss {cw}
.ends

xclock vdd_clkgen vss clk en done pwr pwrb run fclk ra rb clr lat pen ft_clkgen
xra vdd vss ra gateload wn=2 wp=4 cw=30f
xrb vdd vss rb gateload wn=1 wp=2 cw=20f
xpwr vdd vss pwr gateload wn=4 wp=8 cw=150f
xpwrb vdd vss pwrb gateload wn=4 wp=8 cw=150f
xrun vdd vss run gateload wn=1 wp=2 cw=40f
xclr vdd vss clr gateload wn=1 wp=2 cw=10f
xlat vdd vss lat gateload wn=4 wp=8 cw=20f
xpen vdd vss pen gateload wn=1 wp=2 cw=5f
* the sequencer's clock input
xfclk vdd vss fclk gateload cw=50f

.control
set num_threads=1
save vdd_clkgen#branch vdd en run fclk pwr done
tran 0.5n $&t_stop 0 2n

let half = v(vdd)[0]/2
let t_run = -1
let t_quiet = -1
meas tran t_run when v(run)=$&half rise=1
meas tran t_quiet when v(run)=$&half fall=1 td=$&t_done
if t_run < 0 or t_quiet < 0 or t_quiet > t_off
  echo "done: run did not rise, or did not fall after done"
else
  let t_awake = t_run + 100n
  let t_rest = t_quiet + 100n
  let t_sleep = t_off + 100n
  let c_awake = 1
  let c_done = 1
  let c_sleep = 1
  let run_max = 9
  let fclk_max = 9
  let pwr_max = 9
  meas tran c_awake avg vdd_clkgen#branch from=$&t_awake to=$&t_done
  meas tran c_done avg vdd_clkgen#branch from=$&t_rest to=$&t_off
  meas tran c_sleep avg vdd_clkgen#branch from=$&t_sleep to=$&t_stop
  meas tran run_max max v(run) from=$&t_rest to=$&t_off
  meas tran fclk_max max v(fclk) from=$&t_rest to=$&t_off
  meas tran pwr_max max v(pwr) from=$&t_rest to=$&t_off
  if c_awake < 1 and c_done < 1 and c_sleep < 1 and run_max < 9 and fclk_max < 9 and pwr_max < 9
    let done_stop_ns = (t_quiet - t_done)*1e9
    let clkgen_awake_ua = -1e6*c_awake
    let clkgen_done_ua = -1e6*c_done
    let clkgen_sleep_ua = -1e6*c_sleep
    let done_awake_v = max(max(run_max, fclk_max), pwr_max)
    echo "done_stop_ns = $&done_stop_ns"
    echo "clkgen_awake_ua = $&clkgen_awake_ua"
    echo "clkgen_done_ua = $&clkgen_done_ua"
    echo "clkgen_sleep_ua = $&clkgen_sleep_ua"
    echo "done_awake_v = $&done_awake_v"
  end
end
.endc

.end
