v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vth_buffer.sch    threshold line buffer, weak-inversion OTA
----------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -640 0 0 {name=p1 lab=vdd_pix}
C {devices/iopin.sym} -380 -620 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -600 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -380 -580 0 0 {name=p4 lab=in}
C {devices/opin.sym} -380 -560 0 0 {name=p5 lab=out}
T {pfet loads} -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=M3 L=3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l1 lab=vdd_pix}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l2 lab=sense}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l3 lab=sense}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l4 lab=vdd_pix}
T {W/L 0.14, out of triode at fast,
where the offset would follow vbn} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -420 0 0 {name=M4 L=3 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l5 lab=vdd_pix}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l6 lab=sense}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l7 lab=sink}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l8 lab=vdd_pix}
T {two units, output at
twice the diode current} 460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -420 0 0 {name=M5 L=3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l9 lab=vdd_pix}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l10 lab=drive}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l11 lab=drive}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l12 lab=vdd_pix}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -420 0 0 {name=M6 L=3 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l13 lab=vdd_pix}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l14 lab=drive}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l16 lab=vdd_pix}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -420 0 0 {name=M10 L=5.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l17 lab=vdd_pix}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l18 lab=drive}
C {devices/lab_pin.sym} 1620 -390 0 0 {name=l19 lab=sense}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l20 lab=vdd_pix}
T {cross-coupled at 0.57 of a diode,
nearly four times the gain at the same current} 1660 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -420 0 0 {name=M11 L=5.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -450 0 0 {name=l21 lab=vdd_pix}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l22 lab=sense}
C {devices/lab_pin.sym} 2020 -390 0 0 {name=l23 lab=drive}
C {devices/lab_pin.sym} 2020 -420 0 0 {name=l24 lab=vdd_pix}
T {input pair} -20 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=M1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l25 lab=sense}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l26 lab=feedback}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l28 lab=vss}
T {lvt, tail headroom
at 0.40 V and 0.2 V input} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -160 0 0 {name=M2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l29 lab=drive}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l30 lab=in}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} 400 -160 0 0 {name=R1 W=1 L=4 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l34 lab=feedback}
T {feedback strap, opened
for loop-gain runs} 460 -210 0 0 0.2 0.2 {}
T {nfet mirror} 380 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 80 0 0 {name=M7 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 0 {name=l35 lab=sink}
C {devices/lab_pin.sym} 380 80 0 0 {name=l36 lab=sink}
C {devices/lab_pin.sym} 420 110 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 80 0 0 {name=l38 lab=vss}
T {long, so the offset does not
follow the tail current at fast} 460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 80 0 0 {name=M8 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l40 lab=sink}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l42 lab=vss}
T {tail} -20 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M9[3:0] L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} -20 320 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l46 lab=vss}
T {four tail units, 0.8 nA
at the default tail code} 60 270 0 0 0.2 0.2 {}
T {line decoupling} 1180 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l48 lab=vss}
T {about 0.3 pF, 70 deg of
phase margin at tt} 1260 270 0 0 0.2 0.2 {}
