v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -840 0 0 {name=p3 lab=pwr}
C {devices/ipin.sym} -800 -810 0 0 {name=p4 lab=pwrb}
C {devices/ipin.sym} -800 -780 0 0 {name=p5 lab=lat}
C {devices/ipin.sym} -800 -750 0 0 {name=p6 lab=r0}
C {devices/ipin.sym} -800 -720 0 0 {name=p7 lab=r1}
C {devices/ipin.sym} -800 -690 0 0 {name=p8 lab=r2}
C {devices/ipin.sym} -800 -660 0 0 {name=p9 lab=r3}
C {devices/ipin.sym} -800 -630 0 0 {name=p10 lab=r4}
C {devices/ipin.sym} -800 -600 0 0 {name=p11 lab=r5}
C {devices/ipin.sym} -800 -570 0 0 {name=p12 lab=r6}
C {devices/ipin.sym} -800 -540 0 0 {name=p13 lab=r7}
C {devices/iopin.sym} -800 -510 0 0 {name=p14 lab=vrefp}
C {devices/iopin.sym} -800 -480 0 0 {name=p15 lab=vrefm}
C {devices/opin.sym} -800 -450 0 0 {name=p16 lab=tap}
T {disconnect in power-down} -500 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -900 0 0 {name=M1
L=0.15
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -930 0 1 {name=l17 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -520 -900 0 0 {name=l18 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} -480 -870 0 1 {name=l19 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -480 -900 0 1 {name=l20 sig_type=std_logic lab=vss}
T {80/0.15: about 20 Ohm, small beside 50 Ohm outside} -440 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -750 0 0 {name=M2
L=0.15
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -780 0 1 {name=l21 sig_type=std_logic lab=vrefm}
C {devices/lab_pin.sym} -520 -750 0 0 {name=l22 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} -480 -720 0 1 {name=l23 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -480 -750 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as M1} -440 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -900 0 0 {name=C1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 -930 0 1 {name=l25 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -300 -870 0 1 {name=l26 sig_type=std_logic lab=vss}
T {wire estimate} -270 -910 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -750 0 0 {name=C2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 -780 0 1 {name=l27 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -300 -720 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire estimate} -270 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -600 0 0 {name=M3
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -570 0 1 {name=l29 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l30 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} -480 -630 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drives eight input gates} -440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l33 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l34 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as M3} -440 -510 0 0 0.2 0.2 {}
T {termination, 2R to vrefm through an always-on copy of a leg switch} -300 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -200 -250 0 0 {name=R1
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -280 0 1 {name=l37 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -200 -220 0 1 {name=l38 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l39 sig_type=std_logic lab=vss}
T {unit: 0.69 x 90, about 43k: the body capacitance of the units sets the settling after a carry, and it grows with the square of the length} -170 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -100 0 0 {name=R2
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -130 0 1 {name=l40 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -200 -70 0 1 {name=l41 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l42 sig_type=std_logic lab=vss}
T {as R1} -170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 30 0 0 {name=M5
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -200 0 0 1 {name=l43 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -240 30 0 0 {name=l44 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} -200 60 0 1 {name=l45 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -200 30 0 1 {name=l46 sig_type=std_logic lab=vss}
T {matches the leg switches} -160 20 0 0 0.2 0.2 {}
T {bit 0} 200 -1000 0 0 0.3 0.3 {}
C {ft_fe_bit.sym} 200 -850 0 0 {name=x1}
C {devices/lab_pin.sym} 120 -850 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -830 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -810 0 0 {name=l49 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 120 -790 0 0 {name=l50 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 120 -770 0 0 {name=l51 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} 120 -750 0 0 {name=l52 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 280 -850 0 1 {name=l53 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 280 -830 0 1 {name=l54 sig_type=std_logic lab=onb0}
C {sky130_fd_pr/nfet_01v8.sym} 120 -550 0 0 {name=M6
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -580 0 1 {name=l55 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 100 -550 0 0 {name=l56 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 140 -520 0 1 {name=l57 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 140 -550 0 1 {name=l58 sig_type=std_logic lab=vss}
T {16/0.15: about 0.1k, 0.1% of a leg} 180 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -550 0 0 {name=M7
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -580 0 1 {name=l59 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 300 -550 0 0 {name=l60 sig_type=std_logic lab=onb0}
C {devices/lab_pin.sym} 340 -520 0 1 {name=l61 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 340 -550 0 1 {name=l62 sig_type=std_logic lab=vss}
T {as M6} 380 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -350 0 0 {name=R3
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -380 0 1 {name=l63 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 200 -320 0 1 {name=l64 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l65 sig_type=std_logic lab=vss}
T {as R1} 230 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R4
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l66 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l67 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {as R1} 230 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -50 0 0 {name=R5
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l69 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 -20 0 1 {name=l70 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l71 sig_type=std_logic lab=vss}
T {as R1} 430 -60 0 0 0.2 0.2 {}
T {bit 1} 600 -1000 0 0 0.3 0.3 {}
C {ft_fe_bit.sym} 600 -850 0 0 {name=x2}
C {devices/lab_pin.sym} 520 -850 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -830 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -810 0 0 {name=l74 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 520 -790 0 0 {name=l75 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 520 -770 0 0 {name=l76 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} 520 -750 0 0 {name=l77 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 680 -850 0 1 {name=l78 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 680 -830 0 1 {name=l79 sig_type=std_logic lab=onb1}
C {sky130_fd_pr/nfet_01v8.sym} 520 -550 0 0 {name=M8
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -580 0 1 {name=l80 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 500 -550 0 0 {name=l81 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 540 -520 0 1 {name=l82 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 540 -550 0 1 {name=l83 sig_type=std_logic lab=vss}
T {as M6} 580 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -550 0 0 {name=M9
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -580 0 1 {name=l84 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 700 -550 0 0 {name=l85 sig_type=std_logic lab=onb1}
C {devices/lab_pin.sym} 740 -520 0 1 {name=l86 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 740 -550 0 1 {name=l87 sig_type=std_logic lab=vss}
T {as M6} 780 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -350 0 0 {name=R6
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -380 0 1 {name=l88 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l89 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l90 sig_type=std_logic lab=vss}
T {as R1} 630 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=R7
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l91 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l92 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l93 sig_type=std_logic lab=vss}
T {as R1} 630 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -50 0 0 {name=R8
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l94 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 800 -20 0 1 {name=l95 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l96 sig_type=std_logic lab=vss}
T {as R1} 830 -60 0 0 0.2 0.2 {}
T {bit 2} 1000 -1000 0 0 0.3 0.3 {}
C {ft_fe_bit.sym} 1000 -850 0 0 {name=x3}
C {devices/lab_pin.sym} 920 -850 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -830 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -810 0 0 {name=l99 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 920 -790 0 0 {name=l100 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 920 -770 0 0 {name=l101 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} 920 -750 0 0 {name=l102 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1080 -850 0 1 {name=l103 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1080 -830 0 1 {name=l104 sig_type=std_logic lab=onb2}
C {sky130_fd_pr/nfet_01v8.sym} 920 -550 0 0 {name=M10
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -580 0 1 {name=l105 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 900 -550 0 0 {name=l106 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 940 -520 0 1 {name=l107 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 940 -550 0 1 {name=l108 sig_type=std_logic lab=vss}
T {as M6} 980 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -550 0 0 {name=M11
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -580 0 1 {name=l109 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 1100 -550 0 0 {name=l110 sig_type=std_logic lab=onb2}
C {devices/lab_pin.sym} 1140 -520 0 1 {name=l111 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1140 -550 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as M6} 1180 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -350 0 0 {name=R9
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l113 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1000 -320 0 1 {name=l114 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l115 sig_type=std_logic lab=vss}
T {as R1} 1030 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=R10
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l116 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l117 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {as R1} 1030 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -50 0 0 {name=R11
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l119 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l120 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l121 sig_type=std_logic lab=vss}
T {as R1} 1230 -60 0 0 0.2 0.2 {}
T {bit 3} 1400 -1000 0 0 0.3 0.3 {}
C {ft_fe_bit.sym} 1400 -850 0 0 {name=x4}
C {devices/lab_pin.sym} 1320 -850 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -830 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -810 0 0 {name=l124 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 1320 -790 0 0 {name=l125 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 1320 -770 0 0 {name=l126 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} 1320 -750 0 0 {name=l127 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1480 -850 0 1 {name=l128 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 1480 -830 0 1 {name=l129 sig_type=std_logic lab=onb3}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -550 0 0 {name=M12
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -580 0 1 {name=l130 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1300 -550 0 0 {name=l131 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 1340 -520 0 1 {name=l132 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1340 -550 0 1 {name=l133 sig_type=std_logic lab=vss}
T {as M6} 1380 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -550 0 0 {name=M13
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -580 0 1 {name=l134 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 1500 -550 0 0 {name=l135 sig_type=std_logic lab=onb3}
C {devices/lab_pin.sym} 1540 -520 0 1 {name=l136 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1540 -550 0 1 {name=l137 sig_type=std_logic lab=vss}
T {as M6} 1580 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -350 0 0 {name=R12
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -380 0 1 {name=l138 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1400 -320 0 1 {name=l139 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l140 sig_type=std_logic lab=vss}
T {as R1} 1430 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=R13
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l141 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l142 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l143 sig_type=std_logic lab=vss}
T {as R1} 1430 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -50 0 0 {name=R14
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -80 0 1 {name=l144 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1600 -20 0 1 {name=l145 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l146 sig_type=std_logic lab=vss}
T {as R1} 1630 -60 0 0 0.2 0.2 {}
T {bit 4} 1800 -1000 0 0 0.3 0.3 {}
C {ft_fe_bit.sym} 1800 -850 0 0 {name=x5}
C {devices/lab_pin.sym} 1720 -850 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -830 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -810 0 0 {name=l149 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 1720 -790 0 0 {name=l150 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 1720 -770 0 0 {name=l151 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} 1720 -750 0 0 {name=l152 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1880 -850 0 1 {name=l153 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1880 -830 0 1 {name=l154 sig_type=std_logic lab=onb4}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -550 0 0 {name=M14
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -580 0 1 {name=l155 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1700 -550 0 0 {name=l156 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1740 -520 0 1 {name=l157 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1740 -550 0 1 {name=l158 sig_type=std_logic lab=vss}
T {as M6} 1780 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -550 0 0 {name=M15
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -580 0 1 {name=l159 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 1900 -550 0 0 {name=l160 sig_type=std_logic lab=onb4}
C {devices/lab_pin.sym} 1940 -520 0 1 {name=l161 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1940 -550 0 1 {name=l162 sig_type=std_logic lab=vss}
T {as M6} 1980 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -350 0 0 {name=R15
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -380 0 1 {name=l163 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1800 -320 0 1 {name=l164 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1780 -350 0 0 {name=l165 sig_type=std_logic lab=vss}
T {as R1} 1830 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=R16
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l166 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l167 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l168 sig_type=std_logic lab=vss}
T {as R1} 1830 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -50 0 0 {name=R17
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -80 0 1 {name=l169 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2000 -20 0 1 {name=l170 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l171 sig_type=std_logic lab=vss}
T {as R1} 2030 -60 0 0 0.2 0.2 {}
T {bit 5} 2200 -1000 0 0 0.3 0.3 {}
C {ft_fe_bit.sym} 2200 -850 0 0 {name=x6}
C {devices/lab_pin.sym} 2120 -850 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -830 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -810 0 0 {name=l174 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 2120 -790 0 0 {name=l175 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 2120 -770 0 0 {name=l176 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} 2120 -750 0 0 {name=l177 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 2280 -850 0 1 {name=l178 sig_type=std_logic lab=on5}
C {devices/lab_pin.sym} 2280 -830 0 1 {name=l179 sig_type=std_logic lab=onb5}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -550 0 0 {name=M16
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -580 0 1 {name=l180 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2100 -550 0 0 {name=l181 sig_type=std_logic lab=on5}
C {devices/lab_pin.sym} 2140 -520 0 1 {name=l182 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 2140 -550 0 1 {name=l183 sig_type=std_logic lab=vss}
T {as M6} 2180 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -550 0 0 {name=M17
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2340 -580 0 1 {name=l184 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2300 -550 0 0 {name=l185 sig_type=std_logic lab=onb5}
C {devices/lab_pin.sym} 2340 -520 0 1 {name=l186 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 2340 -550 0 1 {name=l187 sig_type=std_logic lab=vss}
T {as M6} 2380 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -350 0 0 {name=R18
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -380 0 1 {name=l188 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 2200 -320 0 1 {name=l189 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 2180 -350 0 0 {name=l190 sig_type=std_logic lab=vss}
T {as R1} 2230 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -200 0 0 {name=R19
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -230 0 1 {name=l191 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2200 -170 0 1 {name=l192 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l193 sig_type=std_logic lab=vss}
T {as R1} 2230 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -50 0 0 {name=R20
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -80 0 1 {name=l194 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 2400 -20 0 1 {name=l195 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l196 sig_type=std_logic lab=vss}
T {as R1} 2430 -60 0 0 0.2 0.2 {}
T {bit 6} 2600 -1000 0 0 0.3 0.3 {}
C {ft_fe_bit.sym} 2600 -850 0 0 {name=x7}
C {devices/lab_pin.sym} 2520 -850 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -830 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -810 0 0 {name=l199 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 2520 -790 0 0 {name=l200 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 2520 -770 0 0 {name=l201 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} 2520 -750 0 0 {name=l202 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 2680 -850 0 1 {name=l203 sig_type=std_logic lab=on6}
C {devices/lab_pin.sym} 2680 -830 0 1 {name=l204 sig_type=std_logic lab=onb6}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -550 0 0 {name=M18
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -580 0 1 {name=l205 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2500 -550 0 0 {name=l206 sig_type=std_logic lab=on6}
C {devices/lab_pin.sym} 2540 -520 0 1 {name=l207 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 2540 -550 0 1 {name=l208 sig_type=std_logic lab=vss}
T {as M6} 2580 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -550 0 0 {name=M19
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -580 0 1 {name=l209 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2700 -550 0 0 {name=l210 sig_type=std_logic lab=onb6}
C {devices/lab_pin.sym} 2740 -520 0 1 {name=l211 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 2740 -550 0 1 {name=l212 sig_type=std_logic lab=vss}
T {as M6} 2780 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -350 0 0 {name=R21
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -380 0 1 {name=l213 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 2600 -320 0 1 {name=l214 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 2580 -350 0 0 {name=l215 sig_type=std_logic lab=vss}
T {as R1} 2630 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -200 0 0 {name=R22
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -230 0 1 {name=l216 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 2600 -170 0 1 {name=l217 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l218 sig_type=std_logic lab=vss}
T {as R1} 2630 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -50 0 0 {name=R23
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -80 0 1 {name=l219 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2800 -20 0 1 {name=l220 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 2780 -50 0 0 {name=l221 sig_type=std_logic lab=vss}
T {as R1} 2830 -60 0 0 0.2 0.2 {}
T {bit 7} 3000 -1000 0 0 0.3 0.3 {}
C {ft_fe_bit.sym} 3000 -850 0 0 {name=x8}
C {devices/lab_pin.sym} 2920 -850 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -830 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -810 0 0 {name=l224 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 2920 -790 0 0 {name=l225 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 2920 -770 0 0 {name=l226 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} 2920 -750 0 0 {name=l227 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 3080 -850 0 1 {name=l228 sig_type=std_logic lab=on7}
C {devices/lab_pin.sym} 3080 -830 0 1 {name=l229 sig_type=std_logic lab=onb7}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -550 0 0 {name=M20
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2940 -580 0 1 {name=l230 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2900 -550 0 0 {name=l231 sig_type=std_logic lab=on7}
C {devices/lab_pin.sym} 2940 -520 0 1 {name=l232 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 2940 -550 0 1 {name=l233 sig_type=std_logic lab=vss}
T {as M6} 2980 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -550 0 0 {name=M21
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 -580 0 1 {name=l234 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 3100 -550 0 0 {name=l235 sig_type=std_logic lab=onb7}
C {devices/lab_pin.sym} 3140 -520 0 1 {name=l236 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 3140 -550 0 1 {name=l237 sig_type=std_logic lab=vss}
T {as M6} 3180 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -350 0 0 {name=R24
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3000 -380 0 1 {name=l238 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 3000 -320 0 1 {name=l239 sig_type=std_logic lab=h7a}
C {devices/lab_pin.sym} 2980 -350 0 0 {name=l240 sig_type=std_logic lab=vss}
T {as R1} 3030 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -200 0 0 {name=R25
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3000 -230 0 1 {name=l241 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3000 -170 0 1 {name=l242 sig_type=std_logic lab=h7b}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l243 sig_type=std_logic lab=vss}
T {as R1} 3030 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -400 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l244 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l245 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l247 sig_type=std_logic lab=vss}
T {keeps the follower gate low in power-down, minimum} 3260 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -200 0 0 {name=C3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3200 -230 0 1 {name=l248 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3200 -170 0 1 {name=l249 sig_type=std_logic lab=vss}
T {wire estimate} 3230 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -200 0 0 {name=C4 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -230 0 1 {name=l250 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3400 -170 0 1 {name=l251 sig_type=std_logic lab=vss}
T {5 x 5, 50 fF: holds the tap against the follower's gate kick as the latch stops tracking; 3 ns with the ladder's output resistance} 3430 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3150 -350 0 0 {name=R24b
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3150 -380 0 1 {name=l9004 sig_type=std_logic lab=h7a}
C {devices/lab_pin.sym} 3150 -320 0 1 {name=l9005 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 3130 -350 0 0 {name=l9006 sig_type=std_logic lab=vss}
T {R24 and R24b, each two units in parallel: the leg at four times the area, for the 127 to 128 step, and slower, so the carry's overshoot at the tap is smaller} 3180 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3150 -200 0 0 {name=R25b
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3150 -230 0 1 {name=l9007 sig_type=std_logic lab=h7b}
C {devices/lab_pin.sym} 3150 -170 0 1 {name=l9008 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 3130 -200 0 0 {name=l9009 sig_type=std_logic lab=vss}
T {as R24b} 3180 -210 0 0 0.2 0.2 {}
