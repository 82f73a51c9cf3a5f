v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pullup.sch    request line precharge and keeper
------------------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=vdd_pix}
C {devices/iopin.sym} -200 -420 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -400 0 0 {name=p3 lab=line}
C {devices/ipin.sym} -200 -380 0 0 {name=p4 lab=precharge}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l1 lab=vdd_pix}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l2 lab=precharge}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l3 lab=line}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l4 lab=vss}
T {1.8 V gate, line in ns} 150 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -300 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l5 lab=vdd_pix}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l6 lab=keep_n}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l7 lab=line}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l8 lab=vdd_pix}
T {keeper, 0.3 nA at slow} 410 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l9 lab=vdd_pix}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l10 lab=line}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l11 lab=keep_n}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l12 lab=vdd_pix}
T {minimum, pA idle leak} 670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -300 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l13 lab=keep_n}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l14 lab=line}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l16 lab=vss}
T {lvt, turns keeper on} 930 -260 0 0 0.2 0.2 {}
