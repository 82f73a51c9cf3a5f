v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
load_bias.sch    replica first stage and OTA driving vbp
----------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -640 0 0 {name=p1 lab=vdd_pix}
C {devices/iopin.sym} -380 -620 0 0 {name=p2 lab=vdd_periph}
C {devices/iopin.sym} -380 -600 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -380 -580 0 0 {name=p4 lab=vth}
C {devices/ipin.sym} -380 -560 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -380 -540 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} -380 -520 0 0 {name=p7 lab=vsp}
C {devices/opin.sym} -380 -500 0 0 {name=p8 lab=vcl}
T {replica first stage, both gates on vth} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail_switch}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pixel tail} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=vdd_periph}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=tail_switch}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {pixel tail gate, held on} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M3 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd_pix}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=vth}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {pixel pair} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M4 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=cascode}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=vth}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {pixel pair} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 lab=out1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=vdd_pix}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=cascode}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {pixel cascode} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 lab=vdd_pix}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 lab=load_top}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=vdd_pix}
T {pixel load switch, held on} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=M7 L=20 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l25 lab=load_top}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 20 990 0 0 {name=l27 lab=out1}
C {devices/lab_pin.sym} 20 960 0 0 {name=l28 lab=vdd_pix}
T {pixel load} 60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=M8 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l29 lab=out1}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=out1}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l31 lab=clamp_low}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l32 lab=vss}
T {pixel clamp} 60 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l33 lab=clamp_low}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 lab=vdd_periph}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l35 lab=vcl}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l36 lab=vss}
T {pixel clamp switch, held on} 60 1230 0 0 0.2 0.2 {}
T {trip reference} 580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M9 L=14 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l37 lab=ref_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l40 lab=vss}
T {trip reference current, about 1/5 of a tail} 660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=M10 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l41 lab=vdd_periph}
C {devices/lab_pin.sym} 580 160 0 0 {name=l42 lab=ref_n}
C {devices/lab_pin.sym} 620 190 0 0 {name=l43 lab=ref_n}
C {devices/lab_pin.sym} 620 160 0 0 {name=l44 lab=vdd_periph}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=M11 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l45 lab=vdd_periph}
C {devices/lab_pin.sym} 580 320 0 0 {name=l46 lab=ref_n}
C {devices/lab_pin.sym} 620 350 0 0 {name=l47 lab=trip}
C {devices/lab_pin.sym} 620 320 0 0 {name=l48 lab=vdd_periph}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 480 0 0 {name=M12 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l49 lab=trip}
C {devices/lab_pin.sym} 580 480 0 0 {name=l50 lab=trip}
C {devices/lab_pin.sym} 620 510 0 0 {name=l51 lab=trip_low}
C {devices/lab_pin.sym} 620 480 0 0 {name=l52 lab=vss}
T {trip reference, eight clamp units at 1/8 of the reference each} 660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 640 0 0 {name=M32 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 0 {name=l53 lab=trip}
C {devices/lab_pin.sym} 580 640 0 0 {name=l54 lab=trip}
C {devices/lab_pin.sym} 620 670 0 0 {name=l55 lab=trip_low}
C {devices/lab_pin.sym} 620 640 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=M33 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l57 lab=trip}
C {devices/lab_pin.sym} 580 800 0 0 {name=l58 lab=trip}
C {devices/lab_pin.sym} 620 830 0 0 {name=l59 lab=trip_low}
C {devices/lab_pin.sym} 620 800 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 960 0 0 {name=M34 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 0 {name=l61 lab=trip}
C {devices/lab_pin.sym} 580 960 0 0 {name=l62 lab=trip}
C {devices/lab_pin.sym} 620 990 0 0 {name=l63 lab=trip_low}
C {devices/lab_pin.sym} 620 960 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1120 0 0 {name=M35 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l65 lab=trip}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l66 lab=trip}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l67 lab=trip_low}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1280 0 0 {name=M36 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l69 lab=trip}
C {devices/lab_pin.sym} 580 1280 0 0 {name=l70 lab=trip}
C {devices/lab_pin.sym} 620 1310 0 0 {name=l71 lab=trip_low}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1440 0 0 {name=M37 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1410 0 0 {name=l73 lab=trip}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l74 lab=trip}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l75 lab=trip_low}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1600 0 0 {name=M38 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l77 lab=trip}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l78 lab=trip}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l79 lab=trip_low}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1760 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l81 lab=trip_low}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l82 lab=vdd_periph}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l83 lab=vcl}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l84 lab=vss}
T {matches the pixel clamp switch} 660 1710 0 0 0.2 0.2 {}
T {OTA on vdd_periph} 1180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l85 lab=bias_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l88 lab=vss}
T {one tail unit} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M14 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l89 lab=vdd_periph}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l90 lab=bias_p}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l91 lab=bias_p}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l92 lab=vdd_periph}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=M15 L=4 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l93 lab=vdd_periph}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l94 lab=bias_p}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l95 lab=ota_tail}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l96 lab=vdd_periph}
T {OTA tail, two units} 1260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=M16 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l97 lab=ota_tail}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l98 lab=out1}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l99 lab=ota_a}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l100 lab=vdd_periph}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=M17 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l101 lab=ota_tail}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l102 lab=trip}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l103 lab=ota_out}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l104 lab=vdd_periph}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M18 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l105 lab=ota_a}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l106 lab=ota_a}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M19 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l109 lab=ota_out}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l110 lab=ota_a}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1120 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l113 lab=ota_out}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l114 lab=vss}
T {dominant pole, 5 pF; replica out1 is the second} 1260 1070 0 0 0.2 0.2 {}
T {vbp and vsp drivers} 1780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M20 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l115 lab=vdd_periph}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l116 lab=ota_out}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l117 lab=drive}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l118 lab=vss}
T {source follower, low output resistance} 1860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1800 160 0 0 {name=R1 W=1 L=4 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l119 lab=drive}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l120 lab=vbp}
T {metal strap, opened by the loop-gain bench} 1860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=M21 L=2 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l121 lab=drive}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l122 lab=vbn}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l124 lab=vss}
T {follower bias, 16 tail units} 1860 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=M22 L=4 W=1 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l125 lab=vdd_periph}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l126 lab=bias_p}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l127 lab=sp_gate}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l128 lab=vdd_periph}
T {sources for 8 second stages and the level diode} 1860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=M23 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l129 lab=sp_ref}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l130 lab=out1}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l132 lab=sp_ref}
T {8 second stages at the replica out1, set the reference for vsp} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M25 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l133 lab=sp_ref}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l134 lab=out1}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l136 lab=sp_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=M26 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l137 lab=sp_ref}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l138 lab=out1}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l140 lab=sp_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1120 0 0 {name=M27 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l141 lab=sp_ref}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l142 lab=out1}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l144 lab=sp_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1280 0 0 {name=M28 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l145 lab=sp_ref}
C {devices/lab_pin.sym} 1780 1280 0 0 {name=l146 lab=out1}
C {devices/lab_pin.sym} 1820 1310 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l148 lab=sp_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=M29 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l149 lab=sp_ref}
C {devices/lab_pin.sym} 1780 1440 0 0 {name=l150 lab=out1}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l152 lab=sp_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=M30 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l153 lab=sp_ref}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l154 lab=out1}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l156 lab=sp_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=M31 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l157 lab=sp_ref}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l158 lab=out1}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l160 lab=sp_ref}
T {clamp line} 2380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M41 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l161 lab=vdd_periph}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l162 lab=vdd_pix}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l163 lab=vcl}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l164 lab=vss}
T {vcl follower, a cascode drop under vdd_pix} 2460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=M42 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l165 lab=vcl}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l166 lab=vbn}
C {devices/lab_pin.sym} 2420 190 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2420 160 0 0 {name=l168 lab=vss}
T {follower sink, five tail units each} 2460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=M43 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l169 lab=vcl}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l170 lab=vbn}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=M44 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l173 lab=vcl}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 640 0 0 {name=M45 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 610 0 0 {name=l177 lab=vcl}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l178 lab=vbn}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2420 640 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 2400 800 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l181 lab=vcl}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l182 lab=vss}
T {vcl wire in the block} 2460 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 960 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l183 lab=vbp}
C {devices/lab_pin.sym} 2400 990 0 0 {name=l184 lab=vss}
T {vbp wire in the block} 2460 910 0 0 0.2 0.2 {}
T {vsp line driver} 2980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M46 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l185 lab=sp_gate}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l186 lab=sp_gate}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l187 lab=sp_ref}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l188 lab=vss}
T {level diode, matches the follower} 3060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 160 0 0 {name=M47 L=1 W=2 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l189 lab=vdd_periph}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l190 lab=sp_gate}
C {devices/lab_pin.sym} 3020 190 0 0 {name=l191 lab=vsp}
C {devices/lab_pin.sym} 3020 160 0 0 {name=l192 lab=vss}
T {follower, ten units at the diode's density,
so 16 second stages near their trip sag vsp by a few mV} 3060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=M48 L=2 W=1 nf=1 mult=100
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 0 {name=l193 lab=vsp}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l194 lab=sink_gate}
C {devices/lab_pin.sym} 3020 350 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 3020 320 0 0 {name=l196 lab=vss}
T {follower bias, ten times the diode current
(about 110 nA from vdd_periph)} 3060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 480 0 0 {name=M50 L=4 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 450 0 0 {name=l300 lab=vdd_periph}
C {devices/lab_pin.sym} 3380 480 0 0 {name=l301 lab=bias_p}
C {devices/lab_pin.sym} 3420 510 0 0 {name=l302 lab=sink_gate}
C {devices/lab_pin.sym} 3420 480 0 0 {name=l303 lab=vdd_periph}
T {about 1 nA into the sink diode,
which keeps the 100 sink units off vbn} 3460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 640 0 0 {name=M52 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 610 0 0 {name=l304 lab=sink_gate}
C {devices/lab_pin.sym} 3380 640 0 0 {name=l305 lab=sink_gate}
C {devices/lab_pin.sym} 3420 670 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 3420 640 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 480 0 0 {name=C4 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 450 0 0 {name=l197 lab=vsp}
C {devices/lab_pin.sym} 3000 510 0 0 {name=l198 lab=vss}
T {holds vsp while a second stage switches, so
its step does not reach the resting out1 nodes} 3060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 800 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 770 0 0 {name=l308 lab=sp_gate}
C {devices/lab_pin.sym} 3400 830 0 0 {name=l309 lab=vss}
T {about 1 pF, holds the follower's gate when a firing
pixel kicks vsp, so the follower restores vsp instead
of following it and resting pixels do not fire along} 3460 750 0 0 0.2 0.2 {}
