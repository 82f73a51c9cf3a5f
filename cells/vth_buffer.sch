v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vth_buffer.sch    threshold line buffer, OTA on vdd_periph
----------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -640 0 0 {name=p1 lab=vdd_periph}
C {devices/iopin.sym} -380 -620 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -600 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -380 -580 0 0 {name=p4 lab=in}
C {devices/opin.sym} -380 -560 0 0 {name=p5 lab=out}
T {tail bias} -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MB1[1:0] L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l1 lab=bias_p}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l4 lab=vss}
T {two legs of 10 tail units, about 2 nA} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MB2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l5 lab=vdd_periph}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l6 lab=bias_p}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l7 lab=bias_p}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l8 lab=vdd_periph}
C {sky130_fd_pr/pfet_01v8.sym} 800 -420 0 0 {name=MT[3:0] L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l9 lab=vdd_periph}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l10 lab=bias_p}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l12 lab=vdd_periph}
T {about 9 nA, so the line sees
about 11 Mohm} 860 -470 0 0 0.2 0.2 {}
T {input pair} -20 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l15 lab=drain_a}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l16 lab=vdd_periph}
T {regular pfet, source well
above the 0.2 V input} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MP2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l18 lab=feedback}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l19 lab=drain_b}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l20 lab=vdd_periph}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MC1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l21 lab=drain_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l23 lab=mirror}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=vdd_periph}
T {lvt cascodes on the pair gates,
so both pair drains sit alike} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MC2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=drain_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=feedback}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd_periph}
C {sky130_fd_pr/res_generic_m1.sym} 400 -160 0 0 {name=R1 W=1 L=4 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l900 lab=out}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l901 lab=feedback}
T {feedback strap, opened
for loop-gain runs} 460 -210 0 0 0.2 0.2 {}
T {nfet mirror} 380 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 240 0 0 {name=MN1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 380 240 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 420 270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 240 0 0 {name=l32 lab=vss}
T {lvt, so the diode sits near
the output and the offset stays small} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 240 0 0 {name=MN2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l36 lab=vss}
T {line decoupling} 1180 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l902 lab=out}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l903 lab=vss}
