v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pwrb}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=inm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vcn}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtail
W=60
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {30 uA, wide for 0.15 V headroom at ss} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=Mip
W=24
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=tail}
T {weak inversion, well tied to tail for no body effect} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mim
W=24
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msp
W=28
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {35 uA, more than the whole tail} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Msm
W=28
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mcp
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=dio}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {folding cascode, narrow to hold the pair drains near 0.16 V for headroom at 0.08 V, ff and 85 C} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mcm
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mld
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=dio}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=dio}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {load mirror, 4 times the area of 2/0.25 at the same W/L, since its offset was the largest in the replicas} 1380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mlo
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=dio}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Moff
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {holds the output low in sleep} 1780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mt1p
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l41 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {the W/L of 0.84/0.5 on a quarter of the gate load on o, which sets the delay} 1980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Mt1n
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mclp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l49 sig_type=std_logic lab=clps}
C {devices/lab_pin.sym} -20 260 0 0 {name=l50 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 290 0 0 {name=l51 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 20 260 0 0 {name=l52 sig_type=std_logic lab=vss}
T {follower clamp holds o just under the trip point before the crossing} -20 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=Mb1p
W=1
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 0 {name=l53 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 180 260 0 0 {name=l54 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 220 230 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 260 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {L=0.18 for sleep leakage, 1.4 nA/um at ff and 85 C} 180 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=Mb1n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 0 {name=l57 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 380 260 0 0 {name=l58 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 420 290 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 260 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=Mb2p
W=1
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 290 0 0 {name=l61 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 580 260 0 0 {name=l62 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 260 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=Mb2n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 0 0 {name=l65 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 780 260 0 0 {name=l66 sig_type=std_logic lab=ob2}
C {devices/lab_pin.sym} 820 290 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 260 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=Mb3p
W=4
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 260 0 0 {name=l70 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {drives the latch clock or the pfd} 980 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=Mb3n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l74 sig_type=std_logic lab=ob3}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=Mcls
W=2
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l100 sig_type=std_logic lab=clps}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l101 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {clamp supply, off in sleep so that the clamp cannot fight Moff} 1380 305 0 0 0.2 0.2 {}
