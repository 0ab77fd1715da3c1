# The front end leaked 1.5 uA asleep at ff

## Symptom

With en low at ff, 1.98 V, 85 C, the ladder drew 0.82 uA, the latch 0.40 uA and the followers 0.31 uA, against 0.35 uA for the four front-end blocks together.

## Cause

Each leakage path had an off pfet_01v8 with its drain low, which leaks about 44 nA per um there. In the code latches these were the leg drivers (on low, 2 um) and the feedback inverter (0.5 um), eight times. In the latch they were the clock chain (clke low behind a 4 um pfet, clk2 and trackb) and the SR latch's input inverters (sa and sb low). The followers were gated by a pfet_01v8 16/0.15 on the vdd side.

A first try with nfet footers measured the same currents, for two reasons. The ladder's netlist still held its old copy of ft_fe_bit, because make does not rebuild a netlist when a cell that it expands changes (ft_ladder.sch had to be touched). And in the latch the footer node reached q through the pull-down M24, while M23 holds q at vss in sleep, so the footer was bypassed.

## Fix

Every leaky gate now pulls down through an nfet footer gated by pwr (code latches) or run (latch), so with the footer off its nodes float up and no off pfet sees a low drain. q and cmp keep their pull-downs on vss, so they stay low in sleep. The StrongARM tail has a footer of its own, twice its width. The followers are gated at the foot (an nfet 8/0.15 in series with the follower's drain), and their current sources stay on the shared bias line, which is held through the sleep. The fe_sleep bench, a 40 ns static run from the operating point with every block on its own supply, from the schematic:

| Supply or pin | tt | ss | ff |
|---|---|---|---|
| ft_bias | 0.05 nA | 0.03 nA | 0.40 nA |
| both followers | 0.02 nA | 0.003 nA | 1.4 nA |
| ft_latch | 0.08 nA | 0.03 nA | 5.3 nA |
| ft_ladder | 0.18 nA | 0.09 nA | 5.9 nA |
| vrefp, vrefm, probe, ibias | 0.03 nA | 0.003 nA | 1.6 nA |
| total (front_end_sleep row) | 0.0004 uA | 0.0002 uA | 0.015 uA |
