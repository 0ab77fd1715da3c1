v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vgr}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcr}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=rel}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ramp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Msrc
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {copy of the V-to-I output, 1:1} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mcas
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {cascode, keeps the slope flat to 0.8 V} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cramp model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {0.40 pF, 51 mV/ns at 20 uA} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mrst
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {80 ohm, 4 mV rest level at 20 uA} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Minvp
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {reset driver, the same gate for every ramp} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Minvn
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=vss}
