v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pwr}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=pwrb}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ibcp}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=ibfp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=ibfr}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=vbn}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=vcn}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=vbp}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=vcp}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=vbu}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=vbc}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Min
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {series switch, opens ibias in sleep, long for low leakage} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Minp
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {pmos half of the switch, the nfet alone drops 0.7 V at ss} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mrc
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {wide-swing cascode, holds nref at the sinks' 0.2 V} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mrb
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 uA per W=8 L=1, weak inversion for 0.1 V saturation} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mcnb
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=cnx}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {5 uA} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mcnc
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=cnx}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mcnd
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=cny}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {cascode density at 5 uA} 1180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=Rcn
W=0.69
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l29 sig_type=std_logic lab=cny}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {40 kOhm, 0.2 V under the cascodes} 1380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mpr
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l35 sig_type=std_logic lab=vss}
T {10 uA, no cascode so that the pmos lines start before vcn} 1580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mprc
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l38 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mprb
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l40 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {10 uA per W=20 L=1, low Vdsat for the comparator tails} 1980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=Rcp
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l45 sig_type=std_logic lab=cpx}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=vss}
T {50 kOhm, 0.25 V over the pmos sources} 2180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mcpd
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 0 {name=l47 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l48 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l49 sig_type=std_logic lab=cpx}
C {devices/lab_pin.sym} 20 260 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {cascode density at 5 uA} -20 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=Mcps
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 230 0 0 {name=l51 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 180 260 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 290 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 260 0 0 {name=l54 sig_type=std_logic lab=vss}
T {5 uA} 180 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=Mub0
W=1
L=2
nf=1
mult=50
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 290 0 0 {name=l55 sig_type=std_logic lab=uref}
C {devices/lab_pin.sym} 380 260 0 0 {name=l56 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 420 230 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 260 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {50 units at 0.4 uA, enough gm to settle the unit line within a frame} 380 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=Muc
W=25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 290 0 0 {name=l255 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 580 260 0 0 {name=l256 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 620 230 0 0 {name=l257 sig_type=std_logic lab=uref}
C {devices/lab_pin.sym} 620 260 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=Musc
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 0 0 {name=l259 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 780 260 0 0 {name=l260 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 290 0 0 {name=l261 sig_type=std_logic lab=usy}
C {devices/lab_pin.sym} 820 260 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=Musb
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l263 sig_type=std_logic lab=usy}
C {devices/lab_pin.sym} 980 260 0 0 {name=l264 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l265 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l266 sig_type=std_logic lab=vss}
T {20 uA} 980 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 260 0 0 {name=Ruc
W=0.69
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l268 sig_type=std_logic lab=ucx}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l269 sig_type=std_logic lab=vss}
T {35 kOhm, 0.35 V over the unit sources} 1180 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=Mucb
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l270 sig_type=std_logic lab=ucx}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l271 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l273 sig_type=std_logic lab=vdd}
T {shorts Ruc during start-up so the pull-down cannot kick vbc low} 1380 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=Mucd
W=12.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l274 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l275 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l276 sig_type=std_logic lab=ucx}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l277 sig_type=std_logic lab=vdd}
T {unit cascode density at 10 uA} 1580 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=Mucs
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l278 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l279 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l280 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l281 sig_type=std_logic lab=vss}
T {10 uA, charges the cascode line within a frame} 1780 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=Mdet0
W=1
L=2
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l282 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l283 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l285 sig_type=std_logic lab=vdd}
T {10 units, 4 uA at the final unit line} 1980 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 260 0 0 {name=Mdeth
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l322 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l323 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l324 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l325 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mdetm
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 0 {name=l326 sig_type=std_logic lab=sug}
C {devices/lab_pin.sym} -20 520 0 0 {name=l327 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 20 550 0 0 {name=l328 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l329 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=Msup
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 550 0 0 {name=l330 sig_type=std_logic lab=sug}
C {devices/lab_pin.sym} 180 520 0 0 {name=l331 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 490 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 520 0 0 {name=l333 sig_type=std_logic lab=vdd}
T {2.5 uA, the pull-down fades out at 60% of the unit current} 180 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=Msud
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 490 0 0 {name=l334 sig_type=std_logic lab=sug}
C {devices/lab_pin.sym} 380 520 0 0 {name=l335 sig_type=std_logic lab=sug}
C {devices/lab_pin.sym} 420 550 0 0 {name=l336 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 520 0 0 {name=l337 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Mpd
W=40
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 490 0 0 {name=l338 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 580 520 0 0 {name=l339 sig_type=std_logic lab=sug}
C {devices/lab_pin.sym} 620 550 0 0 {name=l340 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l341 sig_type=std_logic lab=vss}
T {40 times the shortfall, 100 uA from cold} 580 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 520 0 0 {name=Msubp
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 550 0 0 {name=l342 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 780 520 0 0 {name=l343 sig_type=std_logic lab=sug}
C {devices/lab_pin.sym} 820 490 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 520 0 0 {name=l345 sig_type=std_logic lab=vdd}
T {weak pull-up, trips near 0.4 V} 780 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=Msubn
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l346 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 980 520 0 0 {name=l347 sig_type=std_logic lab=sug}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l348 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l349 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Mc_ibcp
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l350 sig_type=std_logic lab=ibcp}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l351 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l352 sig_type=std_logic lab=ibcp_x}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l353 sig_type=std_logic lab=vss}
T {cascode, accurate down to 0.3 V} 1180 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=Mb_ibcp
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l354 sig_type=std_logic lab=ibcp_x}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l355 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l356 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l357 sig_type=std_logic lab=vss}
T {10 uA} 1380 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=Mc_ibfp
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l358 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l359 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l360 sig_type=std_logic lab=ibfp_x}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l361 sig_type=std_logic lab=vss}
T {cascode, accurate down to 0.3 V} 1580 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=Mb_ibfp
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l362 sig_type=std_logic lab=ibfp_x}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l363 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l364 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l365 sig_type=std_logic lab=vss}
T {10 uA} 1780 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=Mc_ibfr
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l366 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l367 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l368 sig_type=std_logic lab=ibfr_x}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l369 sig_type=std_logic lab=vss}
T {cascode, accurate down to 0.3 V} 1980 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 520 0 0 {name=Mb_ibfr
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 490 0 0 {name=l370 sig_type=std_logic lab=ibfr_x}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l371 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l372 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l373 sig_type=std_logic lab=vss}
T {10 uA} 2180 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Moffbn
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 0 {name=l374 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 780 0 0 {name=l375 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 20 810 0 0 {name=l376 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l377 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=Moffcn
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 750 0 0 {name=l378 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 180 780 0 0 {name=l379 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 220 810 0 0 {name=l380 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 780 0 0 {name=l381 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=Moffbp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 810 0 0 {name=l382 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 780 0 0 {name=l383 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 420 750 0 0 {name=l384 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 780 0 0 {name=l385 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=Moffcp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 810 0 0 {name=l386 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 580 780 0 0 {name=l387 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 620 750 0 0 {name=l388 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 780 0 0 {name=l389 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=Moffbu
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 810 0 0 {name=l390 sig_type=std_logic lab=vbu}
C {devices/lab_pin.sym} 780 780 0 0 {name=l391 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 820 750 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 780 0 0 {name=l393 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 780 0 0 {name=Moffbc
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l394 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 980 780 0 0 {name=l395 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l396 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l397 sig_type=std_logic lab=vdd}
T {follower gate line: one nfet diode and both sinks set the source-gate voltage of both followers} 1600 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 950 0 0 {name=Mfl
L=1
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
C {devices/lab_pin.sym} 1820 920 0 1 {name=l5005 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l5006 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l5007 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l5008 sig_type=std_logic lab=vss}
T {8/1: 20 uA set about 0.86 V whatever the resistor corner, enough current for 1 GHz at ss, -40 C and 0.3 V across the source at ss, 1.62 V} 1860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 950 0 0 {name=Rip
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 920 0 1 {name=l5011 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 2100 980 0 1 {name=l5012 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2080 950 0 0 {name=l5013 sig_type=std_logic lab=vss}
T {about 10k into the probe follower's 0.8 pF; no dc current} 2130 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 950 0 0 {name=Rir
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 920 0 1 {name=l5014 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 2300 980 0 1 {name=l5015 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} 2280 950 0 0 {name=l5016 sig_type=std_logic lab=vss}
T {as Rip} 2330 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 950 0 0 {name=Cfb
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 920 0 1 {name=l5017 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 2500 980 0 1 {name=l5018 sig_type=std_logic lab=vss}
T {wire estimate} 2530 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1150 0 0 {name=Mlp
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
C {devices/lab_pin.sym} 2120 1120 0 1 {name=l8001 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2080 1150 0 0 {name=l8002 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 2120 1180 0 1 {name=l8003 sig_type=std_logic lab=ibfp}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l8004 sig_type=std_logic lab=vss}
T {opens in sleep, so the followers' 0.8 pF hold the line and a restart needs no bias settling} 2160 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1150 0 0 {name=Mlr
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
C {devices/lab_pin.sym} 2320 1120 0 1 {name=l8005 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} 2280 1150 0 0 {name=l8006 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 2320 1180 0 1 {name=l8007 sig_type=std_logic lab=ibfr}
C {devices/lab_pin.sym} 2320 1150 0 1 {name=l8008 sig_type=std_logic lab=vss}
T {as Mlp} 2360 1140 0 0 0.2 0.2 {}
