v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pwr}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pwrb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=pen}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=up}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=dn}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=clamp}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=ibcp}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=vgr}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=vcr}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vctrl}
T {pump bias from the ibcp sink} -60 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mbs
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {replica of the up switch} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=Mb
W=1
L=0.5
nf=1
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
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=ibcp}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l6 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 sig_type=std_logic lab=ibcp}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {lvt keeps ibcp above 0.3 V at ss} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=Mboff
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 sig_type=std_logic lab=ibcp}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {mirrors off in power-down} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=Mns
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 740 30 0 0 {name=l13 sig_type=std_logic lab=nsx}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l15 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {replica of the up switch} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=Mn
W=1
L=0.5
nf=1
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
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l18 sig_type=std_logic lab=nsx}
C {devices/lab_pin.sym} 940 0 0 0 {name=l19 sig_type=std_logic lab=ibcp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {copy for the dn mirror} 920 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mnb
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l22 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l23 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matches the dn source} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mnbs
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l27 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {replica of the dn switch} 1400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Mnoff
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l31 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {dn mirror off in power-down} 1640 45 0 0 0.2 0.2 {}
T {switch drive, pump acts only after pen} -60 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Guppa
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 20 170 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {min logic} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=Guppb
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 260 230 0 0 {name=l37 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 260 170 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l39 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 260 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {min logic} 200 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=Gupna
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 500 170 0 0 {name=l41 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 500 230 0 0 {name=l42 sig_type=std_logic lab=Gup_x}
C {devices/lab_pin.sym} 460 200 0 0 {name=l43 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 500 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {min logic} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Gupnb
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 740 170 0 0 {name=l45 sig_type=std_logic lab=Gup_x}
C {devices/lab_pin.sym} 740 230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 200 0 0 {name=l47 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 740 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {min logic} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=Gdnpa
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 980 230 0 0 {name=l49 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 980 170 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 200 0 0 {name=l51 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {min logic} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=Gdnpb
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 1220 230 0 0 {name=l53 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l55 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {min logic} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=Gdnna
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1460 170 0 0 {name=l57 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l58 sig_type=std_logic lab=Gdn_x}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l59 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {min logic} 1400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=Gdnnb
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1700 170 0 0 {name=l61 sig_type=std_logic lab=Gdn_x}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l63 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {min logic} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=Idnp
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 1940 230 0 0 {name=l65 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 1940 170 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l67 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {min logic} 1880 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=Idnn
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2180 170 0 0 {name=l69 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 2180 230 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l71 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {min logic} 2120 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=Gclpa
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 2420 230 0 0 {name=l73 sig_type=std_logic lab=cln}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l75 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {min logic} 2360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 200 0 0 {name=Gclpb
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 2660 230 0 0 {name=l77 sig_type=std_logic lab=cln}
C {devices/lab_pin.sym} 2660 170 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l79 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {min logic} 2600 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Gclna
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l81 sig_type=std_logic lab=cln}
C {devices/lab_pin.sym} 20 430 0 0 {name=l82 sig_type=std_logic lab=Gcl_x}
C {devices/lab_pin.sym} -20 400 0 0 {name=l83 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l84 sig_type=std_logic lab=vss}
T {min logic} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=Gclnb
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 260 370 0 0 {name=l85 sig_type=std_logic lab=Gcl_x}
C {devices/lab_pin.sym} 260 430 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l87 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 260 400 0 0 {name=l88 sig_type=std_logic lab=vss}
T {min logic} 200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=Iclp
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 500 430 0 0 {name=l89 sig_type=std_logic lab=clon}
C {devices/lab_pin.sym} 500 370 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 400 0 0 {name=l91 sig_type=std_logic lab=cln}
C {devices/lab_pin.sym} 500 400 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {min logic} 440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=Icln
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 740 370 0 0 {name=l93 sig_type=std_logic lab=clon}
C {devices/lab_pin.sym} 740 430 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 400 0 0 {name=l95 sig_type=std_logic lab=cln}
C {devices/lab_pin.sym} 740 400 0 0 {name=l96 sig_type=std_logic lab=vss}
T {min logic} 680 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=Gprepa
W=1.68
L=0.25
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
C {devices/lab_pin.sym} 980 430 0 0 {name=l97 sig_type=std_logic lab=Gpre_x}
C {devices/lab_pin.sym} 980 370 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l99 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 980 400 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {awake and the pump not yet started} 920 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=Gprepb
W=1.68
L=0.25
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
C {devices/lab_pin.sym} 1220 430 0 0 {name=l101 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l102 sig_type=std_logic lab=Gpre_x}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l103 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {awake and the pump not yet started} 1160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=Gprena
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1460 370 0 0 {name=l105 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l107 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l108 sig_type=std_logic lab=vss}
T {awake and the pump not yet started} 1400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=Gprenb
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1700 370 0 0 {name=l109 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l111 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l112 sig_type=std_logic lab=vss}
T {awake and the pump not yet started} 1640 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=Iprep
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 1940 430 0 0 {name=l113 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1940 370 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l115 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {min logic} 1880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 400 0 0 {name=Ipren
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2180 370 0 0 {name=l117 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 2180 430 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l119 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l120 sig_type=std_logic lab=vss}
T {min logic} 2120 445 0 0 0.2 0.2 {}
T {pump: switches on the supply side of the sources} -60 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mus
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 20 630 0 0 {name=l121 sig_type=std_logic lab=us}
C {devices/lab_pin.sym} 20 570 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l123 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 20 600 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {min switch} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 600 0 0 {name=Mu
W=1
L=0.5
nf=1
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
C {devices/lab_pin.sym} 260 630 0 0 {name=l125 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 260 570 0 0 {name=l126 sig_type=std_logic lab=us}
C {devices/lab_pin.sym} 220 600 0 0 {name=l127 sig_type=std_logic lab=ibcp}
C {devices/lab_pin.sym} 260 600 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {10 uA on a small gate, so that little charge follows the switch} 200 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=Mul
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 500 570 0 0 {name=l129 sig_type=std_logic lab=us}
C {devices/lab_pin.sym} 500 630 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 600 0 0 {name=l131 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 500 600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {holds Mu reversed while asleep, so it leaks nothing onto vctrl} 440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=Md
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 740 570 0 0 {name=l133 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 740 630 0 0 {name=l134 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 700 600 0 0 {name=l135 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 600 0 0 {name=l136 sig_type=std_logic lab=vss}
T {10 uA on a small gate, so that little charge follows the switch} 680 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=Mds
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 980 570 0 0 {name=l137 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 980 630 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 600 0 0 {name=l139 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 980 600 0 0 {name=l140 sig_type=std_logic lab=vss}
T {min switch} 920 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mcds
W=1.0
L=0.6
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
C {devices/lab_pin.sym} 1220 630 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l143 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {gate capacitor, about 5 fF, evens the dn tail with the up tail; a gate tracks Mu across corners where a MIM capacitor does not} 1160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=Mdh
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 1460 630 0 0 {name=l249 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l251 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {holds Md cut off while asleep, since a ds left low takes the rest of its tail from vctrl at the wake-up} 1400 645 0 0 0.2 0.2 {}
T {hold capacitor} -60 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Chold1 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l145 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 830 0 0 {name=l146 sig_type=std_logic lab=vss}
T {0.8 pF, top plate on vctrl} -40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 800 0 0 {name=Chold2 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l147 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 240 830 0 0 {name=l148 sig_type=std_logic lab=vss}
T {0.8 pF, top plate on vctrl} 200 845 0 0 0.2 0.2 {}
T {V-to-I converter and ramp mirror diode stack} -60 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mv
W=16
L=1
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
C {devices/lab_pin.sym} 20 970 0 0 {name=l149 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l150 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l151 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l152 sig_type=std_logic lab=vss}
T {moderate inversion sets loop gain} -40 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1000 0 0 {name=Rv
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 970 0 0 {name=l153 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l154 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l155 sig_type=std_logic lab=vss}
T {2.4 kOhm degeneration, fits ss headroom} 200 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=Mvs
W=4
L=0.15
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
C {devices/lab_pin.sym} 500 970 0 0 {name=l156 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l158 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l159 sig_type=std_logic lab=vss}
T {power switch, 0.2 kOhm} 440 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=Mg1
W=8
L=1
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
C {devices/lab_pin.sym} 740 1030 0 0 {name=l160 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 740 970 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l162 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {same as each ramp source} 680 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1000 0 0 {name=Mg2
W=8
L=0.5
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
C {devices/lab_pin.sym} 980 1030 0 0 {name=l164 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 980 970 0 0 {name=l165 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l166 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {same as each ramp cascode} 920 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=Mgoff
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l168 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l170 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {ramps off in power-down} 1160 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 1000 0 0 {name=Cvgr
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l172 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l173 sig_type=std_logic lab=vss}
T {wire estimate} 1400 1045 0 0 0.2 0.2 {}
T {cascode gate, about 0.1 V} -60 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mrs
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 20 1230 0 0 {name=l174 sig_type=std_logic lab=rsx}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l176 sig_type=std_logic lab=pwrb}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l177 sig_type=std_logic lab=vdd}
T {off while asleep, where the short lvt copy would leak} -40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1200 0 0 {name=Mr
W=0.5
L=0.5
nf=1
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
C {devices/lab_pin.sym} 260 1230 0 0 {name=l178 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l179 sig_type=std_logic lab=rsx}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l180 sig_type=std_logic lab=ibcp}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l181 sig_type=std_logic lab=vdd}
T {5 uA copy} 200 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 1200 0 0 {name=Rr
W=0.69
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l182 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l184 sig_type=std_logic lab=vss}
T {20 kOhm, low vcr keeps Mg1 saturated at ss} 440 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1200 0 0 {name=Cvcr
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l185 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l186 sig_type=std_logic lab=vss}
T {wire estimate} 680 1245 0 0 0.2 0.2 {}
T {clamp: eight units of pump bias into vctrl against a replica of the converter at twice its size} -60 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=Mcs
W=1
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l187 sig_type=std_logic lab=cpx}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l189 sig_type=std_logic lab=ibcp}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {eight copies of the up source} -40 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1400 0 0 {name=Mcw
W=4
L=0.25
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
C {devices/lab_pin.sym} 260 1430 0 0 {name=l191 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l192 sig_type=std_logic lab=cpx}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l193 sig_type=std_logic lab=cln}
C {devices/lab_pin.sym} 260 1400 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {clamp current switch} 200 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1400 0 0 {name=Mcd
W=4
L=0.5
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
C {devices/lab_pin.sym} 500 1370 0 0 {name=l195 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l196 sig_type=std_logic lab=crd}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l197 sig_type=std_logic lab=clon}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l198 sig_type=std_logic lab=vss}
T {drain switch, so the replica's channel keeps its charge when the clamp ends, long to leak little onto vctrl} 440 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=Mcr
W=16
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l199 sig_type=std_logic lab=crd}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l200 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l201 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l202 sig_type=std_logic lab=vss}
T {two copies of Mv} 680 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1400 0 0 {name=Rcr
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l203 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l204 sig_type=std_logic lab=crw}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l205 sig_type=std_logic lab=vss}
T {two copies of Rv} 920 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=Mcrs
W=4
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l206 sig_type=std_logic lab=crw}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l208 sig_type=std_logic lab=clon}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l209 sig_type=std_logic lab=vss}
T {two copies of Mvs} 1160 1445 0 0 0.2 0.2 {}
T {ceiling before the pump starts: one unit of pump bias against a replica at a third of the size} -60 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=Mxt
W=1
L=0.5
nf=1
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
C {devices/lab_pin.sym} 20 1630 0 0 {name=l210 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l212 sig_type=std_logic lab=ibcp}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l213 sig_type=std_logic lab=vdd}
T {one unit} -40 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1600 0 0 {name=Mxd
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 260 1570 0 0 {name=l214 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 260 1630 0 0 {name=l215 sig_type=std_logic lab=xrd}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l216 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 260 1600 0 0 {name=l217 sig_type=std_logic lab=vss}
T {compares only while the pump waits} 200 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1600 0 0 {name=Mxr
W=5.33
L=1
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
C {devices/lab_pin.sym} 500 1570 0 0 {name=l218 sig_type=std_logic lab=xrd}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l219 sig_type=std_logic lab=xrs}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l220 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l221 sig_type=std_logic lab=vss}
T {a third of Mv} 440 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1600 0 0 {name=Rxr
W=0.69
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l222 sig_type=std_logic lab=xrs}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l223 sig_type=std_logic lab=xrw}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l224 sig_type=std_logic lab=vss}
T {three times Rv} 680 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=Mxw
W=1.33
L=0.15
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
C {devices/lab_pin.sym} 980 1570 0 0 {name=l225 sig_type=std_logic lab=xrw}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l227 sig_type=std_logic lab=pwr}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l228 sig_type=std_logic lab=vss}
T {a third of Mvs} 920 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=Ixop
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l229 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l231 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {min logic} 1160 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1600 0 0 {name=Ixon
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1460 1570 0 0 {name=l233 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 1460 1630 0 0 {name=l234 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l235 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1460 1600 0 0 {name=l236 sig_type=std_logic lab=vss}
T {min logic} 1400 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=Mx5
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1700 1570 0 0 {name=l237 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1700 1630 0 0 {name=l238 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l239 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 1700 1600 0 0 {name=l240 sig_type=std_logic lab=vss}
T {pulls vctrl down while the converter runs above three units} 1640 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1600 0 0 {name=Mx6
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1940 1570 0 0 {name=l241 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1940 1630 0 0 {name=l242 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l243 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l244 sig_type=std_logic lab=vss}
T {only while the pump waits} 1880 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1600 0 0 {name=Mx7
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 2180 1570 0 0 {name=l245 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2180 1630 0 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1600 0 0 {name=l247 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l248 sig_type=std_logic lab=vss}
T {one unit, about 5 mV/ns on vctrl} 2120 1645 0 0 0.2 0.2 {}
