v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
level_shifter.sch    request line to 1.8 V level shifter
------------------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=vdd_pix}
C {devices/iopin.sym} -200 -420 0 0 {name=p2 lab=vdd_periph}
C {devices/iopin.sym} -200 -400 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -200 -380 0 0 {name=p4 lab=in}
C {devices/opin.sym} -200 -360 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=M1 L=0.65 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l1 lab=vdd_pix}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l2 lab=in}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l3 lab=in_n}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l4 lab=vdd_pix}
T {2 nA at slow, 10 pA idle} 150 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -300 0 0 {name=M2 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l5 lab=in_n}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l6 lab=in}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l8 lab=vss}
T {lvt, outpulls the leak of M1 at fs 70 C} 410 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l9 lab=in_n}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l11 lab=release}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l12 lab=vss}
T {armed only while requesting} 670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -300 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l13 lab=release}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l14 lab=in}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l16 lab=vss}
T {fast in_n fall on release} 930 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l18 lab=in}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l20 lab=vss}
T {lvt, nA at 0.40 V gate} 150 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l22 lab=out_delayed}
C {devices/lab_pin.sym} 380 -70 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l24 lab=vss}
T {leaky, biases hold when off} 410 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -100 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l26 lab=in_n}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l28 lab=vss}
T {mirror on until in_n falls} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l29 lab=vdd_periph}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l31 lab=mirror}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l32 lab=vdd_periph}
T {mirror input} 930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l33 lab=vdd_periph}
C {devices/lab_pin.sym} 80 100 0 1 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 120 130 0 0 {name=l35 lab=hold}
C {devices/lab_pin.sym} 120 100 0 0 {name=l36 lab=vdd_periph}
T {gain 4, beats hold leak} 150 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 100 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 0 {name=l37 lab=hold}
C {devices/lab_pin.sym} 340 100 0 1 {name=l38 lab=in_n}
C {devices/lab_pin.sym} 380 130 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l40 lab=vss}
T {no contention, lvt for 0.40 V} 410 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 0 {name=l41 lab=vdd_periph}
C {devices/lab_pin.sym} 600 100 0 1 {name=l42 lab=hold}
C {devices/lab_pin.sym} 640 130 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 640 100 0 0 {name=l44 lab=vdd_periph}
T {trips early on hold fall} 670 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 860 100 0 1 {name=l46 lab=hold}
C {devices/lab_pin.sym} 900 130 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 900 100 0 0 {name=l48 lab=vss}
T {limits crowbar} 930 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M13 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l49 lab=vdd_periph}
C {devices/lab_pin.sym} 80 300 0 1 {name=l50 lab=out}
C {devices/lab_pin.sym} 120 330 0 0 {name=l51 lab=delay1}
C {devices/lab_pin.sym} 120 300 0 0 {name=l52 lab=vdd_periph}
T {long, slow cut-off} 150 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=M14 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l53 lab=delay1}
C {devices/lab_pin.sym} 340 300 0 1 {name=l54 lab=out}
C {devices/lab_pin.sym} 380 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l56 lab=vss}
T {long, slow cut-off} 410 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 300 0 0 {name=M15 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 270 0 0 {name=l57 lab=vdd_periph}
C {devices/lab_pin.sym} 600 300 0 1 {name=l58 lab=delay1}
C {devices/lab_pin.sym} 640 330 0 0 {name=l59 lab=delay2}
C {devices/lab_pin.sym} 640 300 0 0 {name=l60 lab=vdd_periph}
T {long, slow cut-off} 670 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=M16 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l61 lab=delay2}
C {devices/lab_pin.sym} 860 300 0 1 {name=l62 lab=delay1}
C {devices/lab_pin.sym} 900 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 900 300 0 0 {name=l64 lab=vss}
T {long, slow cut-off} 930 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=M17 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l65 lab=vdd_periph}
C {devices/lab_pin.sym} 80 500 0 1 {name=l66 lab=delay2}
C {devices/lab_pin.sym} 120 530 0 0 {name=l67 lab=delay3}
C {devices/lab_pin.sym} 120 500 0 0 {name=l68 lab=vdd_periph}
T {long, slow cut-off} 150 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 500 0 0 {name=M18 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 470 0 0 {name=l69 lab=delay3}
C {devices/lab_pin.sym} 340 500 0 1 {name=l70 lab=delay2}
C {devices/lab_pin.sym} 380 530 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 380 500 0 0 {name=l72 lab=vss}
T {long, slow cut-off} 410 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 500 0 0 {name=M19 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 470 0 0 {name=l73 lab=vdd_periph}
C {devices/lab_pin.sym} 600 500 0 1 {name=l74 lab=delay3}
C {devices/lab_pin.sym} 640 530 0 0 {name=l75 lab=out_delayed}
C {devices/lab_pin.sym} 640 500 0 0 {name=l76 lab=vdd_periph}
T {long, slow cut-off} 670 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 500 0 0 {name=M20 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l77 lab=out_delayed}
C {devices/lab_pin.sym} 860 500 0 1 {name=l78 lab=delay3}
C {devices/lab_pin.sym} 900 530 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 900 500 0 0 {name=l80 lab=vss}
T {long, slow cut-off} 930 540 0 0 0.2 0.2 {}
