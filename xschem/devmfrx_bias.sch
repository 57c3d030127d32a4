v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {devmfrx_bias.sch: reference mirrors and auxiliary enable} 0 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=nc_en}
C {opin.sym} -400 -720 0 0 {name=p3 lab=bn_cg_i}
C {opin.sym} -400 -680 0 0 {name=p4 lab=bn_aux_i}
C {opin.sym} -400 -640 0 0 {name=p5 lab=bp_aux_i}
C {opin.sym} -400 -600 0 0 {name=p6 lab=bn_cm_i}
C {opin.sym} -400 -560 0 0 {name=p7 lab=bn_cg_q}
C {opin.sym} -400 -520 0 0 {name=p8 lab=bn_aux_q}
C {opin.sym} -400 -480 0 0 {name=p9 lab=bp_aux_q}
C {opin.sym} -400 -440 0 0 {name=p10 lab=bn_cm_q}
C {opin.sym} -400 -400 0 0 {name=p11 lab=settle}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p13 lab=vss}
T {Reference input and master mirror} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MN0 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vss}
T {W 4 L 1: 20 uA unit, Vov about 0.15 V, L 1 for matching} 60 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MN1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=pb}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
T {1:1, feeds the pfet master} 60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP0 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=pb}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
T {W 10 L 1: 20 uA unit, low overdrive for headroom into the TIA diodes} 60 -310 0 0 0.2 0.2 {}
T {Common-gate replica and CMFB tail currents, 20 uA each} 600 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MPCGI L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l13 lab=bn_cg_i}
C {lab_pin.sym} 580 -700 0 0 {name=l14 lab=pbcg}
C {lab_pin.sym} 620 -730 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -700 0 1 {name=l16 lab=vdd}
T {W 40 L 4, 1:1 of MP0B: 16x the area of MP0, since the I/Q CG current difference set most of the I/Q gain difference} 660 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MPCGQ L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l17 lab=bn_cg_q}
C {lab_pin.sym} 580 -500 0 0 {name=l18 lab=pbcg}
C {lab_pin.sym} 620 -530 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -500 0 1 {name=l20 lab=vdd}
T {W 40 L 4, 1:1 of MP0B} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPCMI L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l21 lab=bn_cm_i}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 620 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=vdd}
T {1:1 of MP0} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPCMQ L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l25 lab=bn_cm_q}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 620 -130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=vdd}
T {1:1 of MP0} 660 -110 0 0 0.2 0.2 {}
T {Auxiliary gate bias, 40 uA each, gated by nc_en} 1400 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MPAUXI L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=l29 lab=sa_i}
C {lab_pin.sym} 1380 -700 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 1420 -730 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 -700 0 1 {name=l32 lab=vdd}
T {two MP0 units as fingers: 40 uA} 1460 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MSAI L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l33 lab=bn_aux_i}
C {lab_pin.sym} 1380 -600 0 0 {name=l34 lab=nc_en_b}
C {lab_pin.sym} 1420 -630 0 1 {name=l35 lab=sa_i}
C {lab_pin.sym} 1420 -600 0 1 {name=l36 lab=vdd}
T {series switch, 10 mV drop at 40 uA} 1460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MCAI L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l37 lab=bn_aux_i}
C {lab_pin.sym} 1380 -500 0 0 {name=l38 lab=nc_en_b}
C {lab_pin.sym} 1420 -470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 -500 0 1 {name=l40 lab=vss}
T {clamps the nfet gate bias low with nc_en low} 1460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -500 0 0 {name=MNAUXI L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l41 lab=sb_i}
C {lab_pin.sym} 2180 -500 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 2220 -470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2220 -500 0 1 {name=l44 lab=vss}
T {two MN0 units as fingers: 40 uA sink} 2260 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -600 0 0 {name=MSBI L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 1 {name=l45 lab=bp_aux_i}
C {lab_pin.sym} 2180 -600 0 0 {name=l46 lab=nc_en}
C {lab_pin.sym} 2220 -570 0 1 {name=l47 lab=sb_i}
C {lab_pin.sym} 2220 -600 0 1 {name=l48 lab=vss}
T {series switch, 10 mV drop at 40 uA} 2260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=MCBI L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -670 0 1 {name=l49 lab=bp_aux_i}
C {lab_pin.sym} 2180 -700 0 0 {name=l50 lab=nc_en}
C {lab_pin.sym} 2220 -730 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2220 -700 0 1 {name=l52 lab=vdd}
T {clamps the pfet gate bias high with nc_en low} 2260 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPAUXQ L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l53 lab=sa_q}
C {lab_pin.sym} 1380 -300 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 1420 -330 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=l56 lab=vdd}
T {two MP0 units as fingers: 40 uA} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MSAQ L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l57 lab=bn_aux_q}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=nc_en_b}
C {lab_pin.sym} 1420 -230 0 1 {name=l59 lab=sa_q}
C {lab_pin.sym} 1420 -200 0 1 {name=l60 lab=vdd}
T {series switch, 10 mV drop at 40 uA} 1460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MCAQ L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l61 lab=bn_aux_q}
C {lab_pin.sym} 1380 -100 0 0 {name=l62 lab=nc_en_b}
C {lab_pin.sym} 1420 -70 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l64 lab=vss}
T {clamps the nfet gate bias low with nc_en low} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MNAUXQ L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l65 lab=sb_q}
C {lab_pin.sym} 2180 -100 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 2220 -70 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2220 -100 0 1 {name=l68 lab=vss}
T {two MN0 units as fingers: 40 uA sink} 2260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MSBQ L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l69 lab=bp_aux_q}
C {lab_pin.sym} 2180 -200 0 0 {name=l70 lab=nc_en}
C {lab_pin.sym} 2220 -170 0 1 {name=l71 lab=sb_q}
C {lab_pin.sym} 2220 -200 0 1 {name=l72 lab=vss}
T {series switch, 10 mV drop at 40 uA} 2260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MCBQ L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -270 0 1 {name=l73 lab=bp_aux_q}
C {lab_pin.sym} 2180 -300 0 0 {name=l74 lab=nc_en}
C {lab_pin.sym} 2220 -330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l76 lab=vdd}
T {clamps the pfet gate bias high with nc_en low} 2260 -310 0 0 0.2 0.2 {}
T {Enable inverter} 3000 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=MPEN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 1 {name=l77 lab=nc_en_b}
C {lab_pin.sym} 2980 -700 0 0 {name=l78 lab=nc_en}
C {lab_pin.sym} 3020 -730 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3020 -700 0 1 {name=l80 lab=vdd}
T {minimum logic inverter} 3060 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -600 0 0 {name=MNEN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l81 lab=nc_en_b}
C {lab_pin.sym} 2980 -600 0 0 {name=l82 lab=nc_en}
C {lab_pin.sym} 3020 -570 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3020 -600 0 1 {name=l84 lab=vss}
T {minimum logic inverter} 3060 -610 0 0 0.2 0.2 {}
T {Bypass pulse: holds the auxiliary gate resistors bypassed until C_por charges} 3600 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -700 0 0 {name=MPPOR L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -670 0 1 {name=l85 lab=por_ramp}
C {lab_pin.sym} 3580 -700 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 3620 -730 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3620 -700 0 1 {name=l88 lab=vdd}
T {W 1 L 8: 0.25 uA for a 10 us pulse, twice what the gates need at ss_cold after a loss} 3660 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -500 0 0 {name=CPOR W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3600 -530 0 1 {name=l89 lab=por_ramp}
C {lab_pin.sym} 3600 -470 0 1 {name=l90 lab=vss}
T {C_por 5 pF: ramp 0.05 V/us, release near 10 us at tt} 3640 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -700 0 0 {name=MPP1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -670 0 1 {name=l91 lab=por_1}
C {lab_pin.sym} 4180 -700 0 0 {name=l92 lab=por_ramp}
C {lab_pin.sym} 4220 -730 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 4220 -700 0 1 {name=l94 lab=vdd}
T {L 1: weak first inverter, small crowbar on the slow ramp} 4260 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -600 0 0 {name=MNP1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=l95 lab=por_1}
C {lab_pin.sym} 4180 -600 0 0 {name=l96 lab=por_ramp}
C {lab_pin.sym} 4220 -570 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 4220 -600 0 1 {name=l98 lab=vss}
T {L 1: weak first inverter} 4260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -700 0 0 {name=MPP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -670 0 1 {name=l99 lab=por_2}
C {lab_pin.sym} 4780 -700 0 0 {name=l100 lab=por_1}
C {lab_pin.sym} 4820 -730 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 4820 -700 0 1 {name=l102 lab=vdd}
T {minimum logic inverter} 4860 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -600 0 0 {name=MNP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -630 0 1 {name=l103 lab=por_2}
C {lab_pin.sym} 4780 -600 0 0 {name=l104 lab=por_1}
C {lab_pin.sym} 4820 -570 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 4820 -600 0 1 {name=l106 lab=vss}
T {minimum logic inverter} 4860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -700 0 0 {name=MPP3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -670 0 1 {name=l107 lab=nor_mid}
C {lab_pin.sym} 5380 -700 0 0 {name=l108 lab=por_2}
C {lab_pin.sym} 5420 -730 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 5420 -700 0 1 {name=l110 lab=vdd}
T {NOR with nc_en_b, series pair W 4: drive of one W 2 pfet} 5460 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -600 0 0 {name=MNP3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -630 0 1 {name=l111 lab=settle}
C {lab_pin.sym} 5380 -600 0 0 {name=l112 lab=por_2}
C {lab_pin.sym} 5420 -570 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 5420 -600 0 1 {name=l114 lab=vss}
T {drives eight bypass gates, high until release} 5460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -700 0 0 {name=MPP4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -670 0 1 {name=l201 lab=settle}
C {lab_pin.sym} 5980 -700 0 0 {name=l202 lab=nc_en_b}
C {lab_pin.sym} 6020 -730 0 1 {name=l203 lab=nor_mid}
C {lab_pin.sym} 6020 -700 0 1 {name=l204 lab=vdd}
T {series pair of the NOR, W 4 as MPP3} 6060 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -600 0 0 {name=MNP4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -630 0 1 {name=l205 lab=settle}
C {lab_pin.sym} 5980 -600 0 0 {name=l206 lab=nc_en_b}
C {lab_pin.sym} 6020 -570 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 6020 -600 0 1 {name=l208 lab=vss}
T {minimum size: holds settle low with nc_en low, so NC off keeps R_g} 6060 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -300 0 0 {name=MNRE L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l209 lab=por_ramp}
C {lab_pin.sym} 3580 -300 0 0 {name=l210 lab=nc_en_b}
C {lab_pin.sym} 3620 -270 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3620 -300 0 1 {name=l212 lab=vss}
T {minimum size: empties C_por while nc_en is low, so the pulse fires on the enable edge} 3660 -310 0 0 0.2 0.2 {}
T {Supply detector: empties C_por while vdd is below about 1.26 V} 3600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 100 0 0 {name=MPSD L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l213 lab=sup_ok}
C {lab_pin.sym} 3580 100 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 3620 70 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 3620 100 0 1 {name=l216 lab=vdd}
T {W 1 L 4, gate at vss: outruns MNSD above 1.20 to 1.35 V over the corners} 3660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MNSD L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l217 lab=sup_ok}
C {lab_pin.sym} 3580 200 0 0 {name=l218 lab=ibias}
C {lab_pin.sym} 3620 230 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 3620 200 0 1 {name=l220 lab=vss}
T {W 1 L 8: 0.6 uA from ibias, which needs no vdd, so sup_ok stays low in a loss} 3660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 100 0 0 {name=MPSI L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 130 0 1 {name=l221 lab=sup_low}
C {lab_pin.sym} 4180 100 0 0 {name=l222 lab=sup_ok}
C {lab_pin.sym} 4220 70 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 4220 100 0 1 {name=l224 lab=vdd}
T {lvt: drives sup_low from 0.8 V, where pfet_01v8 is still off} 4260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MNSI L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l225 lab=sup_low}
C {lab_pin.sym} 4180 200 0 0 {name=l226 lab=sup_ok}
C {lab_pin.sym} 4220 230 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 4220 200 0 1 {name=l228 lab=vss}
T {minimum logic inverter} 4260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MNDIS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=l229 lab=por_ramp}
C {lab_pin.sym} 4780 200 0 0 {name=l230 lab=sup_low}
C {lab_pin.sym} 4820 230 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4820 200 0 1 {name=l232 lab=vss}
T {W 2: empties C_por in the 60 ns below trip of a 200 ns supply return} 4860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1B L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l400 lab=pbcg}
C {lab_pin.sym} -20 -100 0 0 {name=l401 lab=ibias}
C {lab_pin.sym} 20 -70 0 1 {name=l402 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l403 lab=vss}
T {1:1, feeds the CG master} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP0B L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l404 lab=pbcg}
C {lab_pin.sym} -20 100 0 0 {name=l405 lab=pbcg}
C {lab_pin.sym} 20 70 0 1 {name=l406 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l407 lab=vdd}
T {CG master, W 40 L 4: the MP0 overdrive at the CG mirrors' length, so L 4 keeps their ratio} 60 90 0 0 0.2 0.2 {}
