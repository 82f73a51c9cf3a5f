v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vth_ladder.sch    threshold ladder and 16-way tap selector
----------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -640 0 0 {name=p1 lab=vdd_pix}
C {devices/iopin.sym} -380 -620 0 0 {name=p2 lab=vdd_periph}
C {devices/iopin.sym} -380 -600 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -380 -580 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -380 -560 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} -380 -540 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -380 -520 0 0 {name=p7 lab=code0}
C {devices/opin.sym} -380 -500 0 0 {name=p8 lab=tap}
T {diode string, 96 elements} -20 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=M1[95:0] L=0.35 W=34 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=n[95:1],vdd_pix}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l2 lab=vss,n[95:1]}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l3 lab=vss,n[95:1]}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l4 lab=n[95:1],vdd_pix}
T {12 um2 per element for matching,
short L for string current,
four fingers keep each well compact} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 240 -340 0 0 {name=D1[95:0]
model=model__parasitic__diode_pd2nw
area=34.5
perim=25.5
spiceprefix=X}
C {devices/lab_pin.sym} 240 -370 0 0 {name=l29 lab=n[95:1],vdd_pix}
C {devices/lab_pin.sym} 240 -310 0 0 {name=l30 lab=vss}
T {n-well of each element to substrate,
8.86 x 3.89 um: fingers, body tap
and 0.18 um well enclosure} 280 -330 0 0 0.2 0.2 {}
T {tap tree} -20 -160 0 0 0.3 0.3 {}
T {taps 34 to 49, so that code 0 still brings the
frame under the trim light to the target at fast} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M2[15:0] L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=n[49:34]}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=code0,code0_n,code0,code0_n,code0,code0_n,code0,code0_n,code0,code0_n,code0,code0_n,code0,code0_n,code0,code0_n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=a[7],a[7],a[6],a[6],a[5],a[5],a[4],a[4],a[3],a[3],a[2],a[2],a[1],a[1],a[0],a[0]}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
T {pass devices, low leakage} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=M3[7:0] L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l9 lab=a[7:0]}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l10 lab=code1,code1_n,code1,code1_n,code1,code1_n,code1,code1_n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=b[3],b[3],b[2],b[2],b[1],b[1],b[0],b[0]}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=M4[3:0] L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l13 lab=b[3:0]}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l14 lab=code2,code2_n,code2,code2_n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l15 lab=c[1],c[1],c[0],c[0]}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=M5[1:0] L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l17 lab=c[1:0]}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l18 lab=code3,code3_n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=tap,tap}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l20 lab=vss}
T {code complements} -20 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M6[3:0] L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l21 lab=vdd_periph}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 lab=code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=code3_n,code2_n,code1_n,code0_n}
C {devices/lab_pin.sym} 20 240 0 0 {name=l24 lab=vdd_periph}
T {minimum inverters} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M7[3:0] L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l25 lab=code3_n,code2_n,code1_n,code0_n}
C {devices/lab_pin.sym} -20 380 0 0 {name=l26 lab=code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 410 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 380 0 0 {name=l28 lab=vss}
