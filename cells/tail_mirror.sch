v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tail_mirror.sch    tail bias reference with binary trim legs
----------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -440 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -380 -420 0 0 {name=p2 lab=iref}
C {devices/ipin.sym} -380 -400 0 0 {name=p3 lab=code2}
C {devices/ipin.sym} -380 -380 0 0 {name=p4 lab=code1}
C {devices/ipin.sym} -380 -360 0 0 {name=p5 lab=code0}
C {devices/opin.sym} -380 -340 0 0 {name=p6 lab=vbn}
T {reference diode} -20 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M0 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {one unit, same as pixel tail} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 200 -200 0 0 {name=R1 W=1 L=4 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l6 lab=vbn}
T {metal strap, drain to gate line} 260 -250 0 0 0.2 0.2 {}
T {trim legs} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} -20 60 0 0 {name=l8 lab=code0}
C {devices/lab_pin.sym} 20 90 0 0 {name=l9 lab=leg0}
C {devices/lab_pin.sym} 20 60 0 0 {name=l10 lab=vss}
T {long switch, low off leakage} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 lab=leg0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l14 lab=vss}
T {1 unit, own mismatch each} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 380 60 0 0 {name=l16 lab=code1}
C {devices/lab_pin.sym} 420 90 0 0 {name=l17 lab=leg1}
C {devices/lab_pin.sym} 420 60 0 0 {name=l18 lab=vss}
T {long switch, low off leakage} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2[1:0] L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l19 lab=leg1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l22 lab=vss}
T {2 units, own mismatch each} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=iref}
C {devices/lab_pin.sym} 780 60 0 0 {name=l24 lab=code2}
C {devices/lab_pin.sym} 820 90 0 0 {name=l25 lab=leg2}
C {devices/lab_pin.sym} 820 60 0 0 {name=l26 lab=vss}
T {long switch, low off leakage} 860 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M3[3:0] L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l27 lab=leg2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 820 230 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l30 lab=vss}
T {4 units, own mismatch each} 860 150 0 0 0.2 0.2 {}
