v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=run}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=tck}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=inm}
C {devices/opin.sym} -600 -420 0 0 {name=p7 lab=cmp}
T {strongarm} -300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -600 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -570 0 1 {name=l8 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l9 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {precharge, logic size} -340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=M5
L=0.15
W=4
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
C {devices/lab_pin.sym} -180 -570 0 1 {name=l12 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l13 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {regeneration, 4/0.15: twice the area of a 2/0.15 for offset; wider still and the latch no longer decides in time at ss, -40 C} -140 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=M6
L=0.15
W=4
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
C {devices/lab_pin.sym} 120 -570 0 1 {name=l16 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l17 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {as M5} 160 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l20 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l21 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {as M9} 360 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -450 0 0 {name=M3
L=0.15
W=6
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
C {devices/lab_pin.sym} -180 -480 0 1 {name=l24 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l25 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l26 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l27 sig_type=std_logic lab=vss}
T {regeneration, 6/0.15, for offset as M5} -140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -450 0 0 {name=M4
L=0.15
W=6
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
C {devices/lab_pin.sym} 120 -480 0 1 {name=l28 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l29 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l30 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l31 sig_type=std_logic lab=vss}
T {as M3} 160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -380 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l32 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -420 -380 0 0 {name=l33 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} -380 -410 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -380 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {clears da, avoids memory} -340 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l36 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l37 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {as M11} 360 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=M1
L=0.3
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
C {devices/lab_pin.sym} -180 -330 0 1 {name=l40 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l41 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l43 sig_type=std_logic lab=vss}
T {input pair 8/0.3 in two fingers: four times the area of a 4/0.15 for offset, still fast at 0.84 V common mode at ss, -40 C} -140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M2
L=0.3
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
C {devices/lab_pin.sym} 120 -330 0 1 {name=l44 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l45 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l47 sig_type=std_logic lab=vss}
T {as M1} 160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 -150 0 0 {name=M0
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
C {devices/lab_pin.sym} -30 -180 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -70 -150 0 0 {name=l49 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} -30 -120 0 1 {name=l50 sig_type=std_logic lab=vsst}
C {devices/lab_pin.sym} -30 -150 0 1 {name=l51 sig_type=std_logic lab=vss}
T {tail, 8/0.15: keeps the tail near vss} 10 -160 0 0 0.2 0.2 {}
T {input sampling: opens before the tail turns on and closes after it is off, so the kick stays off the followers} -800 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 200 0 0 {name=M33
L=0.35
W=2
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
C {devices/lab_pin.sym} -580 230 0 1 {name=l52 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -620 200 0 0 {name=l53 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} -580 170 0 1 {name=l54 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -580 200 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {lvt, 2/0.35: sets the held-node pole for 1 GHz at ss, -40 C; a wider switch kicks the followers harder than the gate resistors balance} -540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 200 0 0 {name=M35
L=0.35
W=2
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
C {devices/lab_pin.sym} -280 230 0 1 {name=l56 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} -320 200 0 0 {name=l57 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} -280 170 0 1 {name=l58 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} -280 200 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {as M33} -240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 250 0 0 {name=C1 W=1.2 L=1.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -100 220 0 1 {name=l60 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -100 280 0 1 {name=l61 sig_type=std_logic lab=vss}
T {1.2 x 1.2: with C3, holds the sample against the tail kick; more slows the held node below 1 GHz} -70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 250 0 0 {name=C2 W=1.2 L=1.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 50 220 0 1 {name=l62 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 50 280 0 1 {name=l63 sig_type=std_logic lab=vss}
T {as C1} 80 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 450 0 0 {name=C3 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -100 420 0 1 {name=l64 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} -100 480 0 1 {name=l65 sig_type=std_logic lab=gp}
T {1.5 x 1.5: the held inputs rise about 0.3 V by the time the tail turns on (0.2 V with 1.2 x 1.2), for speed at ss and -40 C; a larger lift lowers the input pair gain and raises the offset} -70 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 450 0 0 {name=C4 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 50 420 0 1 {name=l66 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 50 480 0 1 {name=l67 sig_type=std_logic lab=gm}
T {as C3} 80 440 0 0 0.2 0.2 {}
T {clock phases: track = tck nor clke, clke = tck after four inverters} 200 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 200 0 0 {name=M37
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 230 0 1 {name=l68 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 230 200 0 0 {name=l69 sig_type=std_logic lab=tck}
C {devices/lab_pin.sym} 270 170 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 200 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {logic size} 310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 350 0 0 {name=M38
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
C {devices/lab_pin.sym} 270 320 0 1 {name=l72 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 230 350 0 0 {name=l73 sig_type=std_logic lab=tck}
C {devices/lab_pin.sym} 270 380 0 1 {name=l74 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 270 350 0 1 {name=l75 sig_type=std_logic lab=vss}
T {logic size} 310 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M39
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l76 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l77 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {logic size} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=M40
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
C {devices/lab_pin.sym} 420 320 0 1 {name=l80 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 380 350 0 0 {name=l81 sig_type=std_logic lab=clk1}
C {devices/lab_pin.sym} 420 380 0 1 {name=l82 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 420 350 0 1 {name=l83 sig_type=std_logic lab=vss}
T {logic size} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 200 0 0 {name=M41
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 230 0 1 {name=l84 sig_type=std_logic lab=clk3}
C {devices/lab_pin.sym} 530 200 0 0 {name=l85 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 570 170 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 200 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {logic size} 610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 350 0 0 {name=M42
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
C {devices/lab_pin.sym} 570 320 0 1 {name=l88 sig_type=std_logic lab=clk3}
C {devices/lab_pin.sym} 530 350 0 0 {name=l89 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 570 380 0 1 {name=l90 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 570 350 0 1 {name=l91 sig_type=std_logic lab=vss}
T {logic size} 610 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M43
L=0.15
W=4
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
C {devices/lab_pin.sym} 720 230 0 1 {name=l92 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 680 200 0 0 {name=l93 sig_type=std_logic lab=clk3}
C {devices/lab_pin.sym} 720 170 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 200 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {drives the tail and precharge gates} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=M44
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
C {devices/lab_pin.sym} 720 320 0 1 {name=l96 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 680 350 0 0 {name=l97 sig_type=std_logic lab=clk3}
C {devices/lab_pin.sym} 720 380 0 1 {name=l98 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 720 350 0 1 {name=l99 sig_type=std_logic lab=vss}
T {as M43} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M45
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
C {devices/lab_pin.sym} 920 230 0 1 {name=l100 sig_type=std_logic lab=tr1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l101 sig_type=std_logic lab=tck}
C {devices/lab_pin.sym} 920 170 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 200 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {nor, series pair} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M46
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
C {devices/lab_pin.sym} 920 330 0 1 {name=l104 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 880 300 0 0 {name=l105 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 920 270 0 1 {name=l106 sig_type=std_logic lab=tr1}
C {devices/lab_pin.sym} 920 300 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {as M45} 960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 400 0 0 {name=M47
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
C {devices/lab_pin.sym} 1070 370 0 1 {name=l108 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1030 400 0 0 {name=l109 sig_type=std_logic lab=tck}
C {devices/lab_pin.sym} 1070 430 0 1 {name=l110 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 1070 400 0 1 {name=l111 sig_type=std_logic lab=vss}
T {opens the sampler on the first gate delay} 1110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M48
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l112 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l113 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l114 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l115 sig_type=std_logic lab=vss}
T {logic size} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 200 0 0 {name=M49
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 230 0 1 {name=l116 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l117 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1370 170 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 200 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {logic size} 1410 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 350 0 0 {name=M50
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
C {devices/lab_pin.sym} 1370 320 0 1 {name=l120 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 1330 350 0 0 {name=l121 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1370 380 0 1 {name=l122 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 1370 350 0 1 {name=l123 sig_type=std_logic lab=vss}
T {pulls the lvt gates up fast} 1410 340 0 0 0.2 0.2 {}
T {set and reset, equal loads on xa and xb} 500 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M13
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 620 -570 0 1 {name=l124 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l125 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {pull-up no stronger than the pull-down: low threshold, no false set} 660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M14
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l128 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l129 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l130 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l131 sig_type=std_logic lab=vss}
T {logic size} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M15
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 820 -570 0 1 {name=l132 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l133 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {as M13} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M16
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
C {devices/lab_pin.sym} 820 -530 0 1 {name=l136 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l137 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l138 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l139 sig_type=std_logic lab=vss}
T {as M14} 860 -510 0 0 0.2 0.2 {}
T {nor latch, q cleared while run is low} 500 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M17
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l140 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l141 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {logic size} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M18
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
C {devices/lab_pin.sym} 620 -230 0 1 {name=l144 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l145 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l147 sig_type=std_logic lab=vss}
T {logic size} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -360 0 0 {name=M19
L=0.15
W=3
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l148 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l149 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -360 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {three in series, 3/0.15} 960 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -280 0 0 {name=M20
L=0.15
W=3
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
C {devices/lab_pin.sym} 920 -250 0 1 {name=l152 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l153 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l154 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {as M19} 960 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M21
L=0.15
W=3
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
C {devices/lab_pin.sym} 920 -170 0 1 {name=l156 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l157 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l158 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {as M19} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M22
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
C {devices/lab_pin.sym} 820 -130 0 1 {name=l160 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l161 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l163 sig_type=std_logic lab=vss}
T {logic size} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -100 0 0 {name=M23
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
C {devices/lab_pin.sym} 970 -130 0 1 {name=l164 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l165 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 970 -70 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 -100 0 1 {name=l167 sig_type=std_logic lab=vss}
T {logic size} 1010 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M24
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
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l168 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l169 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l171 sig_type=std_logic lab=vss}
T {logic size} 1160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -360 0 0 {name=M25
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
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l172 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1280 -360 0 0 {name=l173 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -360 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {two in series, 2/0.15} 1360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -280 0 0 {name=M26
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
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l176 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l177 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l178 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {as M25} 1360 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=M27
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
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l180 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l181 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l182 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l183 sig_type=std_logic lab=vss}
T {logic size} 1310 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M28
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
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l184 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l185 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l186 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l187 sig_type=std_logic lab=vss}
T {logic size} 1460 -110 0 0 0.2 0.2 {}
T {output, low while run is low} 1600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -360 0 0 {name=M29
L=0.15
W=4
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
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l188 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=l189 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l191 sig_type=std_logic lab=vdd}
T {two in series, 4/0.15: cmp rises one gate after qb falls} 1660 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -280 0 0 {name=M30
L=0.15
W=4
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
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l192 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l193 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l194 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {as M29} 1660 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -100 0 0 {name=M31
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
C {devices/lab_pin.sym} 1570 -130 0 1 {name=l196 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1530 -100 0 0 {name=l197 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1570 -70 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1570 -100 0 1 {name=l199 sig_type=std_logic lab=vss}
T {logic size} 1610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=M32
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
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l200 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l201 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l203 sig_type=std_logic lab=vss}
T {logic size} 1760 -110 0 0 0.2 0.2 {}
T {sleep footers: with run low every node above them floats to vdd and no off pfet sees a drain low} 200 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mft
L=0.15
W=16
nf=4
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
C {devices/lab_pin.sym} 320 770 0 1 {name=l6001 sig_type=std_logic lab=vsst}
C {devices/lab_pin.sym} 280 800 0 0 {name=l6002 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 320 830 0 1 {name=l6003 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l6004 sig_type=std_logic lab=vss}
T {tail footer, twice the tail} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mfl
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
C {devices/lab_pin.sym} 620 770 0 1 {name=l6005 sig_type=std_logic lab=vssl}
C {devices/lab_pin.sym} 580 800 0 0 {name=l6006 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 620 830 0 1 {name=l6007 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 800 0 1 {name=l6008 sig_type=std_logic lab=vss}
T {logic footer; q and cmp keep their own pull-downs to vss, so they stay low in sleep} 660 790 0 0 0.2 0.2 {}
