v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vbu}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vbc}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vcp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vtha}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vthb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mua0_0
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sa0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {unit, 0.4 uA, 2 um2 for matching} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mca0
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=ga0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=sa0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {group cascode, unit density of the vbc diode} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Msw0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=ga0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {always on, matches the main array's switch} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mdump0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=ga0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mua1_0
W=1
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {2 units, mult scales the mismatch draw} 780 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mca1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l25 sig_type=std_logic lab=ga1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l27 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Msw1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 sig_type=std_logic lab=ga1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mdump1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l33 sig_type=std_logic lab=ga1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mua2_0
W=1
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {4 units, mult scales the mismatch draw} 1580 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l37 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l38 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mca2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l53 sig_type=std_logic lab=ga2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l54 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l55 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Msw2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l57 sig_type=std_logic lab=ga2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l59 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Mdump2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l61 sig_type=std_logic lab=ga2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mua3_0
W=1
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {8 units, mult scales the mismatch draw} -20 305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 290 0 0 {name=l65 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} -20 260 0 0 {name=l66 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 20 230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=Mca3
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 0 {name=l97 sig_type=std_logic lab=ga3}
C {devices/lab_pin.sym} 180 260 0 0 {name=l98 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 220 230 0 0 {name=l99 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} 220 260 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=Msw3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 0 {name=l101 sig_type=std_logic lab=ga3}
C {devices/lab_pin.sym} 380 260 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 290 0 0 {name=l103 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 420 260 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Mdump3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 0 {name=l105 sig_type=std_logic lab=ga3}
C {devices/lab_pin.sym} 580 260 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 290 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=Mua4_0
W=1
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {16 units, mult scales the mismatch draw} 780 305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 290 0 0 {name=l109 sig_type=std_logic lab=sa4}
C {devices/lab_pin.sym} 780 260 0 0 {name=l110 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 820 230 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 260 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=Mca4
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l173 sig_type=std_logic lab=ga4}
C {devices/lab_pin.sym} 980 260 0 0 {name=l174 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l175 sig_type=std_logic lab=sa4}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=Msw4
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l177 sig_type=std_logic lab=ga4}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l179 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=Mdump4
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l181 sig_type=std_logic lab=ga4}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=Mua5_0
W=1
L=2
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {32 units, mult scales the mismatch draw} 1580 305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l185 sig_type=std_logic lab=sa5}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l186 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=Mca5
W=16
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l313 sig_type=std_logic lab=ga5}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l314 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l315 sig_type=std_logic lab=sa5}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=Msw5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l317 sig_type=std_logic lab=ga5}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l319 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 260 0 0 {name=Mdump5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l321 sig_type=std_logic lab=ga5}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l322 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mua6_0
W=1
L=2
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {64 units, mult scales the mismatch draw} -20 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 550 0 0 {name=l325 sig_type=std_logic lab=sa6}
C {devices/lab_pin.sym} -20 520 0 0 {name=l326 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 20 490 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 520 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=Mca6
W=32
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 550 0 0 {name=l581 sig_type=std_logic lab=ga6}
C {devices/lab_pin.sym} 180 520 0 0 {name=l582 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 220 490 0 0 {name=l583 sig_type=std_logic lab=sa6}
C {devices/lab_pin.sym} 220 520 0 0 {name=l584 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=Msw6
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 490 0 0 {name=l585 sig_type=std_logic lab=ga6}
C {devices/lab_pin.sym} 380 520 0 0 {name=l586 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 550 0 0 {name=l587 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 420 520 0 0 {name=l588 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Mdump6
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 490 0 0 {name=l589 sig_type=std_logic lab=ga6}
C {devices/lab_pin.sym} 580 520 0 0 {name=l590 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 550 0 0 {name=l591 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l592 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 520 0 0 {name=Mua7_0
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {128th unit, as the main array at code 127 plus one} 780 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 550 0 0 {name=l593 sig_type=std_logic lab=sa7}
C {devices/lab_pin.sym} 780 520 0 0 {name=l594 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 820 490 0 0 {name=l595 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 520 0 0 {name=l596 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 520 0 0 {name=Mca7
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l597 sig_type=std_logic lab=ga7}
C {devices/lab_pin.sym} 980 520 0 0 {name=l598 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l599 sig_type=std_logic lab=sa7}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l600 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Msw7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l601 sig_type=std_logic lab=ga7}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l602 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l603 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l604 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=Mdump7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l605 sig_type=std_logic lab=ga7}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l606 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l607 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l608 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=Mbasea
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l609 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l610 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l611 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l612 sig_type=std_logic lab=vdd}
T {base current 10 uA, Vbase about 0.1 V} 1580 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=Mbaseca
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l613 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l614 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l615 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l616 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2000 520 0 0 {name=Rtha
W=1.41
L=41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l617 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 2000 550 0 0 {name=l618 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l619 sig_type=std_logic lab=vss}
T {10 kOhm, wide for matching between thresholds} 1980 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mbaseb
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 810 0 0 {name=l622 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} -20 780 0 0 {name=l623 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 750 0 0 {name=l624 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l625 sig_type=std_logic lab=vdd}
T {base current 10 uA, Vbase about 0.1 V} -20 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=Mbasecb
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 810 0 0 {name=l626 sig_type=std_logic lab=vthb}
C {devices/lab_pin.sym} 180 780 0 0 {name=l627 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 750 0 0 {name=l628 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 220 780 0 0 {name=l629 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 780 0 0 {name=Rthb
W=1.41
L=41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 750 0 0 {name=l630 sig_type=std_logic lab=vthb}
C {devices/lab_pin.sym} 400 810 0 0 {name=l631 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 780 0 0 {name=l632 sig_type=std_logic lab=vss}
T {10 kOhm, wide for matching between thresholds} 380 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mps0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l3000 sig_type=std_logic lab=ga0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l3001 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l3002 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l3003 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=Mps1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l3004 sig_type=std_logic lab=ga1}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l3005 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l3006 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l3007 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=Mps2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l3008 sig_type=std_logic lab=ga2}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l3009 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l3010 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l3011 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=Mps3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l3012 sig_type=std_logic lab=ga3}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l3013 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l3014 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l3015 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=Mps4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l3016 sig_type=std_logic lab=ga4}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l3017 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l3018 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l3019 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=Mps5
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l3020 sig_type=std_logic lab=ga5}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l3021 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l3022 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l3023 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=Mps6
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l3024 sig_type=std_logic lab=ga6}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l3025 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l3026 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l3027 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=Mps7
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l3028 sig_type=std_logic lab=ga7}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l3029 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l3030 sig_type=std_logic lab=vtha}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l3031 sig_type=std_logic lab=vdd}
T {pfet half of the steering switch, passes thresholds above 0.55 V at ss} -20 1145 0 0 0.2 0.2 {}
