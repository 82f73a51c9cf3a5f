v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pixel.sch    TFS pixel, comparator, latch and harvest switches
----------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -640 0 0 {name=p1 lab=vdd_pix}
C {devices/iopin.sym} -380 -620 0 0 {name=p2 lab=vdd_periph}
C {devices/iopin.sym} -380 -600 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -380 -580 0 0 {name=p4 lab=veh}
C {devices/iopin.sym} -380 -560 0 0 {name=p5 lab=pd_k}
C {devices/iopin.sym} -380 -540 0 0 {name=p6 lab=pd_a}
C {devices/ipin.sym} -380 -520 0 0 {name=p7 lab=vth}
C {devices/ipin.sym} -380 -500 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -380 -480 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -380 -460 0 0 {name=p10 lab=vsp}
C {devices/ipin.sym} -380 -440 0 0 {name=p11 lab=vcl}
C {devices/ipin.sym} -380 -420 0 0 {name=p12 lab=reset}
C {devices/ipin.sym} -380 -400 0 0 {name=p13 lab=ack_row}
C {devices/ipin.sym} -380 -380 0 0 {name=p14 lab=lock_row}
C {devices/ipin.sym} -380 -360 0 0 {name=p15 lab=lock_col}
C {devices/iopin.sym} -380 -340 0 0 {name=p16 lab=req_row_n}
C {devices/iopin.sym} -380 -320 0 0 {name=p17 lab=req_col_n}
T {integrating node and mode switches} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pd_k}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {C_int, 1 pF at 2 fF/um2} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=vdd_pix}
C {devices/lab_pin.sym} -20 160 0 0 {name=l4 lab=reset}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=pd_k}
C {devices/lab_pin.sym} 20 160 0 0 {name=l6 lab=vss}
T {reset, 1.8 V gate, negative Vgs when off} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M2 L=1.2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l7 lab=pd_k}
C {devices/lab_pin.sym} -20 320 0 0 {name=l8 lab=locked}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l10 lab=vss}
T {cathode to ground, W/L 0.35 for low leakage} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l11 lab=pd_a}
C {devices/lab_pin.sym} -20 480 0 0 {name=l12 lab=sensing}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l14 lab=vss}
T {anode to ground, long for low leakage} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M4 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l15 lab=veh}
C {devices/lab_pin.sym} -20 640 0 0 {name=l16 lab=locked}
C {devices/lab_pin.sym} 20 670 0 0 {name=l17 lab=pd_a}
C {devices/lab_pin.sym} 20 640 0 0 {name=l18 lab=vss}
T {anode to veh, long so veh is not bled} 60 590 0 0 0.2 0.2 {}
T {comparator first stage} 580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l19 lab=tail_switch}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l22 lab=vss}
T {tail, 20 um2, same W/L as the reference unit} 660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 580 160 0 0 {name=l24 lab=sensing}
C {devices/lab_pin.sym} 620 190 0 0 {name=l25 lab=tail_switch}
C {devices/lab_pin.sym} 620 160 0 0 {name=l26 lab=vss}
T {tail gate, off when locked} 660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 320 0 0 {name=M7 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l27 lab=vdd_pix}
C {devices/lab_pin.sym} 580 320 0 0 {name=l28 lab=pd_k}
C {devices/lab_pin.sym} 620 350 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 620 320 0 0 {name=l30 lab=vss}
T {pair, 16 um2, W/L 4 keeps the tail node light} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 480 0 0 {name=M9 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l31 lab=cascode}
C {devices/lab_pin.sym} 580 480 0 0 {name=l32 lab=vth}
C {devices/lab_pin.sym} 620 510 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 620 480 0 0 {name=l34 lab=vss}
T {pair, 16 um2} 660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 640 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 0 {name=l35 lab=out1}
C {devices/lab_pin.sym} 580 640 0 0 {name=l36 lab=vdd_pix}
C {devices/lab_pin.sym} 620 670 0 0 {name=l37 lab=cascode}
C {devices/lab_pin.sym} 620 640 0 0 {name=l38 lab=vss}
T {cascode, hides the pair drain from out1} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=M11 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l39 lab=vdd_pix}
C {devices/lab_pin.sym} 580 800 0 0 {name=l40 lab=hold}
C {devices/lab_pin.sym} 620 830 0 0 {name=l41 lab=load_top}
C {devices/lab_pin.sym} 620 800 0 0 {name=l42 lab=vdd_pix}
T {load cut in reset and lock} 660 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 960 0 0 {name=M12 L=20 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 0 {name=l43 lab=load_top}
C {devices/lab_pin.sym} 580 960 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 620 990 0 0 {name=l45 lab=out1}
C {devices/lab_pin.sym} 620 960 0 0 {name=l46 lab=vdd_pix}
T {load, 50 um2 for matching, narrow for a light out1} 660 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1120 0 0 {name=M13 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l47 lab=out1}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l48 lab=out1}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l49 lab=clamp_low}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l50 lab=vss}
T {clamp, a diode drop over the vcl line} 660 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l51 lab=clamp_low}
C {devices/lab_pin.sym} 580 1280 0 0 {name=l52 lab=hold_n}
C {devices/lab_pin.sym} 620 1310 0 0 {name=l53 lab=vcl}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l54 lab=vss}
T {clamp open in reset and lock} 660 1230 0 0 0.2 0.2 {}
T {second stage and regeneration} 1180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M17 L=0.42 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l61 lab=vsp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l62 lab=out1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l63 lab=out2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l64 lab=vsp}
T {second stage, regular Vt, trip set by vsp} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M18 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l65 lab=out2}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l68 lab=vss}
T {second stage sink, about five tail units} 1260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l69 lab=out2}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l70 lab=hold}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l72 lab=vss}
T {holds out2 low in reset and lock} 1260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l73 lab=vdd_pix}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l74 lab=hold}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l75 lab=out1}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l76 lab=vss}
T {lifts out1 in reset and lock} 1260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 640 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l77 lab=out1}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l78 lab=out2}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l79 lab=regen}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l80 lab=vss}
T {regeneration, long so it is off at rest} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l81 lab=regen}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l82 lab=ack_n}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l84 lab=vss}
T {regeneration off while ack_row is high} 1260 750 0 0 0.2 0.2 {}
T {level conversion and requests} 1780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l87 lab=detect_n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l88 lab=out2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l90 lab=vss}
T {pulls detect_n low, wide for the slow corner} 1860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l91 lab=vdd_periph}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l92 lab=hold_n}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l93 lab=detect_n}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l94 lab=vdd_periph}
T {precharge during reset and lock} 1860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 320 0 0 {name=M21 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l95 lab=vdd_periph}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l96 lab=vdd_periph}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l97 lab=detect_n}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l98 lab=vdd_periph}
T {zero-bias keeper, outleaks the pull-down at slow} 1860 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l99 lab=vdd_periph}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l100 lab=detect_n}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l101 lab=fired}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l102 lab=vdd_periph}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l103 lab=fired}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l104 lab=detect_n}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l107 lab=req_row_n}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l108 lab=fired}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l110 lab=vss}
T {row request pull-down} 1860 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l111 lab=req_col_n}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l112 lab=fired}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l113 lab=column_stack}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l114 lab=vss}
T {column request pull-down} 1860 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l115 lab=column_stack}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l116 lab=ack_row}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l118 lab=vss}
T {mode latch, reset dominant} 2380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l121 lab=vdd_periph}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l122 lab=reset}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l123 lab=reset_n}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l124 lab=vdd_periph}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l125 lab=reset_n}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l126 lab=reset}
C {devices/lab_pin.sym} 2420 190 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2420 160 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 320 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l129 lab=vdd_periph}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l130 lab=reset}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l131 lab=locked_up}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l132 lab=vdd_periph}
C {sky130_fd_pr/pfet_01v8.sym} 2400 480 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l133 lab=locked_up}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l134 lab=sensing}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l135 lab=locked}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l136 lab=vdd_periph}
C {sky130_fd_pr/nfet_01v8.sym} 2400 640 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 610 0 0 {name=l137 lab=locked}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l138 lab=reset}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2420 640 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l141 lab=locked}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l142 lab=sensing}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 960 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l145 lab=vdd_periph}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l146 lab=locked}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l147 lab=sensing_up}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l148 lab=vdd_periph}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1120 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1090 0 0 {name=l149 lab=sensing_up}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l150 lab=lock_row}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l151 lab=sensing}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l152 lab=vdd_periph}
T {} 2980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l153 lab=sensing_up}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l154 lab=lock_col}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l155 lab=sensing}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l156 lab=vdd_periph}
C {sky130_fd_pr/pfet_01v8.sym} 3000 160 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l157 lab=sensing_up}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l158 lab=reset_n}
C {devices/lab_pin.sym} 3020 190 0 0 {name=l159 lab=sensing}
C {devices/lab_pin.sym} 3020 160 0 0 {name=l160 lab=vdd_periph}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 0 {name=l161 lab=sensing}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l162 lab=locked}
C {devices/lab_pin.sym} 3020 350 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 3020 320 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l165 lab=sensing}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l166 lab=lock_row}
C {devices/lab_pin.sym} 3020 510 0 0 {name=l167 lab=set_1}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 610 0 0 {name=l169 lab=set_1}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l170 lab=lock_col}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l171 lab=set_2}
C {devices/lab_pin.sym} 3020 640 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 0 {name=l173 lab=set_2}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l174 lab=reset_n}
C {devices/lab_pin.sym} 3020 830 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 3020 800 0 0 {name=l176 lab=vss}
T {hold and acknowledge} 3580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l177 lab=vdd_periph}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l178 lab=reset}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l179 lab=hold_up}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l180 lab=vdd_periph}
C {sky130_fd_pr/pfet_01v8.sym} 3600 160 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l181 lab=hold_up}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l182 lab=locked}
C {devices/lab_pin.sym} 3620 190 0 0 {name=l183 lab=hold_n}
C {devices/lab_pin.sym} 3620 160 0 0 {name=l184 lab=vdd_periph}
C {sky130_fd_pr/nfet_01v8.sym} 3600 320 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 290 0 0 {name=l185 lab=hold_n}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l186 lab=reset}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 3620 320 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 480 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l189 lab=hold_n}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l190 lab=locked}
C {devices/lab_pin.sym} 3620 510 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 640 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 610 0 0 {name=l193 lab=vdd_periph}
C {devices/lab_pin.sym} 3580 640 0 0 {name=l194 lab=hold_n}
C {devices/lab_pin.sym} 3620 670 0 0 {name=l195 lab=hold}
C {devices/lab_pin.sym} 3620 640 0 0 {name=l196 lab=vdd_periph}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 0 {name=l197 lab=hold}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l198 lab=hold_n}
C {devices/lab_pin.sym} 3620 830 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 960 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 930 0 0 {name=l201 lab=vdd_periph}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l202 lab=ack_row}
C {devices/lab_pin.sym} 3620 990 0 0 {name=l203 lab=ack_n}
C {devices/lab_pin.sym} 3620 960 0 0 {name=l204 lab=vdd_periph}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1120 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1090 0 0 {name=l205 lab=ack_n}
C {devices/lab_pin.sym} 3580 1120 0 0 {name=l206 lab=ack_row}
C {devices/lab_pin.sym} 3620 1150 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3620 1120 0 0 {name=l208 lab=vss}
