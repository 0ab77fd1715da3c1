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
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=pwrb}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=in}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=ibf}
T {pwrb is not used here; the pin keeps the order that the core instantiates} -400 -160 0 0 0.2 0.2 {}
T {current source from the shared bias line} 200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M3
L=0.75
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {24/0.75, same W/L as M4 at 2.25 times its area: its threshold mismatch reaches the output one for one} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l6 sig_type=std_logic lab=ibf}
T {20 x 20, 0.8 pF: holds the gate against the output kick through Cgd, and holds the line through a sleep} 630 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -400 0 0 {name=C3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l7 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wire estimate} 830 -410 0 0 0.2 0.2 {}
T {follower} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 20 0 0 {name=R1
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l13 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 100 50 0 1 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 80 20 0 0 {name=l15 sig_type=std_logic lab=vss}
T {about 2 kOhm: lets the probe side's gate give under the sampler kick as the ladder tap does, so both held nodes move alike} 130 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 20 0 0 {name=M4
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 50 0 1 {name=l16 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 280 20 0 0 {name=l17 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 20 0 1 {name=l19 sig_type=std_logic lab=out}
T {16/0.5 in four fingers, n-well on its source: gm for a 1 GHz held node at ss, -40 C} 360 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 20 0 0 {name=C2
m=1
value=13f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -10 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 50 0 1 {name=l21 sig_type=std_logic lab=vss}
T {n-well of M4 to substrate, estimate: 7 x 6 um well, 0.09 fF/um2 and 0.58 fF/um at zero bias, 0.7 at 1 V} 630 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M1
L=0.15
W=8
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
C {devices/lab_pin.sym} 320 150 0 1 {name=l22 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 280 180 0 0 {name=l23 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 320 210 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 180 0 1 {name=l25 sig_type=std_logic lab=vss}
T {power gate at the foot: an off nfet leaks 0.015 nA/um at ff, 85 C, where an off pfet leaks 44} 360 170 0 0 0.2 0.2 {}
