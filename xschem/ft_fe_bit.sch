v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=pwr}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=lat}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=latb}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=d}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=on}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=onb}
T {input gate, open while lat is high} -200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -350 0 0 {name=M1
L=0.15
W=0.5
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
C {devices/lab_pin.sym} -80 -380 0 1 {name=l9 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -120 -350 0 0 {name=l10 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l11 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -80 -350 0 1 {name=l12 sig_type=std_logic lab=vss}
T {logic size} -40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=M2
L=0.15
W=0.5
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
C {devices/lab_pin.sym} -80 -170 0 1 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l14 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l15 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {logic size} -40 -210 0 0 0.2 0.2 {}
T {storage, cleared while pwr is low} 200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=M3
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 220 -320 0 1 {name=l17 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l18 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {logic size} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -350 0 0 {name=M4
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 370 -320 0 1 {name=l21 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 330 -350 0 0 {name=l22 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 370 -380 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 -350 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {logic size} 410 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=M5
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 270 -230 0 1 {name=l25 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l26 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {logic size} 310 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -100 0 0 {name=M6
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 270 -130 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 230 -100 0 0 {name=l30 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 270 -70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {logic size} 310 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -350 0 0 {name=M7
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 570 -320 0 1 {name=l33 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 530 -350 0 0 {name=l34 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 570 -380 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -350 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {logic size} 610 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -200 0 0 {name=M8
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 570 -230 0 1 {name=l37 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l38 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 570 -170 0 1 {name=l39 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {logic size} 610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -350 0 0 {name=M9
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 770 -380 0 1 {name=l41 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 730 -350 0 0 {name=l42 sig_type=std_logic lab=latb}
C {devices/lab_pin.sym} 770 -320 0 1 {name=l43 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 770 -350 0 1 {name=l44 sig_type=std_logic lab=vss}
T {logic size} 810 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=M10
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 770 -170 0 1 {name=l45 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l46 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l47 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {logic size} 810 -210 0 0 0.2 0.2 {}
T {leg switch drivers} 1000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -350 0 0 {name=M11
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
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l49 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l50 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives a 16 um switch gate} 1060 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M12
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
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l53 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l54 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l55 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as M11} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=M13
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
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l57 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l58 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {as M11} 1260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M14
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
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l61 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l62 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l63 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as M11} 1260 -210 0 0 0.2 0.2 {}
T {sleep footer} 1500 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l7001 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l7002 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l7003 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l7004 sig_type=std_logic lab=vss}
T {with pwr low on, onb and fb float to vdd, so none of their pfets leaks} 1660 -110 0 0 0.2 0.2 {}
