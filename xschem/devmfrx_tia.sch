v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -1360 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -1320 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -1280 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -1240 0 0 {name=p5 lab=nt_p}
C {iopin.sym} -400 -1200 0 0 {name=p6 lab=nt_n}
C {opin.sym} -400 -1160 0 0 {name=p7 lab=cms}
C {ipin.sym} -400 -1120 0 0 {name=p8 lab=cmi}
C {ipin.sym} -400 -1080 0 0 {name=p9 lab=bn_cg}
C {ipin.sym} -400 -1040 0 0 {name=p10 lab=bn_aux}
C {iopin.sym} -400 -1000 0 0 {name=p11 lab=bp_aux}
C {ipin.sym} -400 -960 0 0 {name=p12 lab=bn_cm}
C {ipin.sym} -400 -840 0 0 {name=p15 lab=settle}
C {iopin.sym} -400 -920 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -880 0 0 {name=p14 lab=vss}
T {half circuit p} 0 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1400 0 0 {name=M3P L=0.5 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1370 0 1 {name=l2 sig_type=std_logic lab=d1p}
C {lab_pin.sym} -20 -1400 0 0 {name=l3 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 20 -1400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror diode, W 24 L 0.5 lvt: VSG near 0.75 V, low gm3 within headroom} -60 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1400 0 0 {name=M4P L=0.5 W=96 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -1430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -1370 0 1 {name=l6 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 380 -1400 0 0 {name=l7 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 420 -1400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W 96 nf 16: N = 4 copy of M3 finger for finger} 340 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1400 0 0 {name=M2PP L=0.25 W=300 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -1370 0 1 {name=l10 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 780 -1400 0 0 {name=l11 sig_type=std_logic lab=g2pp}
C {lab_pin.sym} 820 -1400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {aux pfet, W 300 L 0.25: 1.25 mA, gm about 12.5 mS, L 0.25 for r_out} 740 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1100 0 0 {name=M1P L=0.25 W=75 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l13 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 20 -1070 0 1 {name=l14 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -20 -1100 0 0 {name=l15 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 20 -1100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {CG, W 75 L 0.25 lvt: gm1 + gmb 3.3 mS at 0.15 mA; lvt for low flicker noise} -60 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1100 0 0 {name=M2NP L=0.25 W=84 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -1130 0 1 {name=l17 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 820 -1070 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -1100 0 0 {name=l19 sig_type=std_logic lab=g2np}
C {lab_pin.sym} 820 -1100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {aux nfet, W 84 L 0.25 lvt: 1.3 mA, gm about 15 mS, low flicker noise} 740 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1100 0 0 {name=M5P L=1 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -1130 0 1 {name=l21 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 420 -1070 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -1100 0 0 {name=l23 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 420 -1100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {CM sink, W 12 L 1 lvt: low gm for noise and CM loop gain} 340 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -800 0 0 {name=R1P L=22.61 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -830 0 1 {name=l25 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 -770 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -800 0 0 {name=l27 sig_type=std_logic lab=vss}
T {DC sink 2.7 kohm, kit width 2.85: V(bb) 0.4 V at 0.15 mA} -60 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -800 0 0 {name=CCNP model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 400 -830 0 1 {name=l28 sig_type=std_logic lab=g2np}
C {lab_pin.sym} 400 -770 0 1 {name=l29 sig_type=std_logic lab=in_p}
T {C_c 9.1 pF, 5 units of 30 x 30: 10x the M2N gate with its Miller part} 340 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -800 0 0 {name=CCPP model=cap_mim_m3_1 W=30 L=30 MF=7 spiceprefix=X}
C {lab_pin.sym} 800 -830 0 1 {name=l30 sig_type=std_logic lab=g2pp}
C {lab_pin.sym} 800 -770 0 1 {name=l31 sig_type=std_logic lab=in_p}
T {C_c 12.7 pF, 7 units of 30 x 30: 10x the M2P gate with its Miller part} 740 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -500 0 0 {name=RGNP L=3583.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -530 0 1 {name=l32 sig_type=std_logic lab=bn_aux}
C {lab_pin.sym} 400 -470 0 1 {name=l33 sig_type=std_logic lab=g2np}
C {lab_pin.sym} 380 -500 0 0 {name=l34 sig_type=std_logic lab=vss}
T {R_g 3.6 Mohm: NF 6.5 dB down to 1 MHz IF, tau 36 us, bypassed at power-up} 340 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -500 0 0 {name=RGPP L=2623.94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -530 0 1 {name=l35 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 800 -470 0 1 {name=l36 sig_type=std_logic lab=g2pp}
C {lab_pin.sym} 780 -500 0 0 {name=l37 sig_type=std_logic lab=vss}
T {R_g 2.6 Mohm: NF 6.5 dB down to 1 MHz IF, tau 38 us, bypassed at power-up} 740 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=CNP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l38 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 0 -470 0 1 {name=l39 sig_type=std_logic lab=nt_p}
T {C_ntr 0.2 pF from out_n: loop gain peak 0.43 at ff_cold} -60 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -200 0 0 {name=RCP L=8.76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l40 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 -170 0 1 {name=l41 sig_type=std_logic lab=cms}
C {lab_pin.sym} -20 -200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {CM sense 2.3 kohm, kit width 1.41: also sets r_out near 0.8 kohm} -60 -155 0 0 0.2 0.2 {}
T {half circuit n} 1200 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1400 0 0 {name=M3N L=0.5 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1430 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -1370 0 1 {name=l44 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1180 -1400 0 0 {name=l45 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1220 -1400 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {mirror diode, W 24 L 0.5 lvt: VSG near 0.75 V, low gm3 within headroom} 1140 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -1400 0 0 {name=M4N L=0.5 W=96 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -1430 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -1370 0 1 {name=l48 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1580 -1400 0 0 {name=l49 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1620 -1400 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {W 96 nf 16: N = 4 copy of M3 finger for finger} 1540 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1400 0 0 {name=M2PN L=0.25 W=300 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1430 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -1370 0 1 {name=l52 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1980 -1400 0 0 {name=l53 sig_type=std_logic lab=g2pn}
C {lab_pin.sym} 2020 -1400 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {aux pfet, W 300 L 0.25: 1.25 mA, gm about 12.5 mS, L 0.25 for r_out} 1940 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1100 0 0 {name=M1N L=0.25 W=75 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1130 0 1 {name=l55 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1220 -1070 0 1 {name=l56 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1180 -1100 0 0 {name=l57 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1220 -1100 0 1 {name=l58 sig_type=std_logic lab=vss}
T {CG, W 75 L 0.25 lvt: gm1 + gmb 3.3 mS at 0.15 mA; lvt for low flicker noise} 1140 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -1100 0 0 {name=M2NN L=0.25 W=84 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -1130 0 1 {name=l59 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2020 -1070 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -1100 0 0 {name=l61 sig_type=std_logic lab=g2nn}
C {lab_pin.sym} 2020 -1100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {aux nfet, W 84 L 0.25 lvt: 1.3 mA, gm about 15 mS, low flicker noise} 1940 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -1100 0 0 {name=M5N L=1 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -1130 0 1 {name=l63 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1620 -1070 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -1100 0 0 {name=l65 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1620 -1100 0 1 {name=l66 sig_type=std_logic lab=vss}
T {CM sink, W 12 L 1 lvt: low gm for noise and CM loop gain} 1540 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 -800 0 0 {name=R1N L=22.61 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -830 0 1 {name=l67 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1200 -770 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -800 0 0 {name=l69 sig_type=std_logic lab=vss}
T {DC sink 2.7 kohm, kit width 2.85: V(bb) 0.4 V at 0.15 mA} 1140 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -800 0 0 {name=CCNN model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 1600 -830 0 1 {name=l70 sig_type=std_logic lab=g2nn}
C {lab_pin.sym} 1600 -770 0 1 {name=l71 sig_type=std_logic lab=in_n}
T {C_c 9.1 pF, 5 units of 30 x 30: 10x the M2N gate with its Miller part} 1540 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -800 0 0 {name=CCPN model=cap_mim_m3_1 W=30 L=30 MF=7 spiceprefix=X}
C {lab_pin.sym} 2000 -830 0 1 {name=l72 sig_type=std_logic lab=g2pn}
C {lab_pin.sym} 2000 -770 0 1 {name=l73 sig_type=std_logic lab=in_n}
T {C_c 12.7 pF, 7 units of 30 x 30: 10x the M2P gate with its Miller part} 1940 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -500 0 0 {name=RGNN L=3583.86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -530 0 1 {name=l74 sig_type=std_logic lab=bn_aux}
C {lab_pin.sym} 1600 -470 0 1 {name=l75 sig_type=std_logic lab=g2nn}
C {lab_pin.sym} 1580 -500 0 0 {name=l76 sig_type=std_logic lab=vss}
T {R_g 3.6 Mohm: NF 6.5 dB down to 1 MHz IF, tau 36 us, bypassed at power-up} 1540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -500 0 0 {name=RGPN L=2623.94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -530 0 1 {name=l77 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 2000 -470 0 1 {name=l78 sig_type=std_logic lab=g2pn}
C {lab_pin.sym} 1980 -500 0 0 {name=l79 sig_type=std_logic lab=vss}
T {R_g 2.6 Mohm: NF 6.5 dB down to 1 MHz IF, tau 38 us, bypassed at power-up} 1940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=CNN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 1 {name=l80 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1200 -470 0 1 {name=l81 sig_type=std_logic lab=nt_n}
T {C_ntr 0.2 pF from out_p: loop gain peak 0.43 at ff_cold} 1140 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -200 0 0 {name=RCN L=8.76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l82 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1200 -170 0 1 {name=l83 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1180 -200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {CM sense 2.3 kohm, kit width 1.41: also sets r_out near 0.8 kohm} 1140 -155 0 0 0.2 0.2 {}
T {CG gate replica and auxiliary gate bias} 2500 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -1400 0 0 {name=M1R L=0.25 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -1430 0 1 {name=l85 sig_type=std_logic lab=bn_cg}
C {lab_pin.sym} 2520 -1370 0 1 {name=l86 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2480 -1400 0 0 {name=l87 sig_type=std_logic lab=bn_cg}
C {lab_pin.sym} 2520 -1400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {replica of M1, 2 of its 15 fingers: 20 uA sets I1 0.15 mA} 2440 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 -1100 0 0 {name=R1R L=165.81 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -1130 0 1 {name=l89 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2500 -1070 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -1100 0 0 {name=l91 sig_type=std_logic lab=vss}
T {replica sink 19 kohm, 7x R1 at the same width} 2440 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -1400 0 0 {name=RCG L=353.49 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -1430 0 1 {name=l92 sig_type=std_logic lab=bn_cg}
C {lab_pin.sym} 2900 -1370 0 1 {name=l93 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 2880 -1400 0 0 {name=l94 sig_type=std_logic lab=vss}
T {CG gate filter about 0.36 Mohm with CCG: 0.2 MHz corner keeps the bias flicker noise off M1 under mismatch, tau 0.65 us} 2840 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -1100 0 0 {name=CCG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -1130 0 1 {name=l95 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 2900 -1070 0 1 {name=l96 sig_type=std_logic lab=vss}
T {CG gate decoupling 1.8 pF} 2840 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -800 0 0 {name=M6N L=0.25 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -830 0 1 {name=l97 sig_type=std_logic lab=bn_aux}
C {lab_pin.sym} 2520 -770 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -800 0 0 {name=l99 sig_type=std_logic lab=bn_aux}
C {lab_pin.sym} 2520 -800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {aux nfet bias diode, one finger of M2N: 1:28 from 40 uA} 2440 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -800 0 0 {name=M6PP L=0.25 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -830 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -770 0 1 {name=l102 sig_type=std_logic lab=bp_aux}
C {lab_pin.sym} 2880 -800 0 0 {name=l103 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 2920 -800 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {aux pfet bias, one finger of M2P: 1:30 from half the 80 uA, gate on the p half's M2P gates} 2840 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -500 0 0 {name=M6PN L=0.25 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -530 0 1 {name=l945 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -470 0 1 {name=l946 sig_type=std_logic lab=bp_aux}
C {lab_pin.sym} 2880 -500 0 0 {name=l947 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 2920 -500 0 1 {name=l948 sig_type=std_logic lab=vdd}
T {its n-half twin: the two carry the servo's common mode and ignore its difference} 2840 -455 0 0 0.2 0.2 {}
T {common-mode feedback amplifier} 3400 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -800 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -830 0 1 {name=l105 sig_type=std_logic lab=bn_cm}
C {lab_pin.sym} 3420 -770 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -800 0 0 {name=l107 sig_type=std_logic lab=bn_cm}
C {lab_pin.sym} 3420 -800 0 1 {name=l108 sig_type=std_logic lab=vss}
T {tail reference diode, 20 uA} 3340 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -800 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -830 0 1 {name=l109 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3820 -770 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 -800 0 0 {name=l111 sig_type=std_logic lab=bn_cm}
C {lab_pin.sym} 3820 -800 0 1 {name=l112 sig_type=std_logic lab=vss}
T {tail 20 uA, 1:1 with M7} 3740 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -1100 0 0 {name=M9A L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -1130 0 1 {name=l113 sig_type=std_logic lab=da}
C {lab_pin.sym} 3420 -1070 0 1 {name=l114 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3380 -1100 0 0 {name=l115 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 3420 -1100 0 1 {name=l116 sig_type=std_logic lab=vss}
T {input pair, W 8 L 0.5 lvt: fits a 0.81 V CM at ss_cold} 3340 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -1100 0 0 {name=M9B L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -1130 0 1 {name=l117 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 3820 -1070 0 1 {name=l118 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3780 -1100 0 0 {name=l119 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3820 -1100 0 1 {name=l120 sig_type=std_logic lab=vss}
T {input pair, reference side} 3740 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -1400 0 0 {name=M10A L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -1430 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -1370 0 1 {name=l122 sig_type=std_logic lab=da}
C {lab_pin.sym} 3380 -1400 0 0 {name=l123 sig_type=std_logic lab=da}
C {lab_pin.sym} 3420 -1400 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {mirror load, W 4 L 1 lvt: low VSG keeps M9 saturated} 3340 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -1400 0 0 {name=M10B L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -1430 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -1370 0 1 {name=l126 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 3780 -1400 0 0 {name=l127 sig_type=std_logic lab=da}
C {lab_pin.sym} 3820 -1400 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {mirror load, output side} 3740 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -1100 0 0 {name=CCMP model=cap_mim_m3_1 W=29 L=29 MF=8 spiceprefix=X}
C {lab_pin.sym} 4200 -1130 0 1 {name=l129 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 4200 -1070 0 1 {name=l130 sig_type=std_logic lab=vss}
T {compensation 13.6 pF, 8 units of 29 x 29: 50 deg PM with NC off at ff_cold after extraction} 4140 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 4200 -500 0 0 {name=RRA L=169.69 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -530 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4200 -470 0 1 {name=l132 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4180 -500 0 0 {name=l133 sig_type=std_logic lab=vss}
T {reference divider 39 kohm, kit width 1.41} 4140 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 4600 -500 0 0 {name=RRB L=169.69 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 -530 0 1 {name=l134 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4600 -470 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 -500 0 0 {name=l136 sig_type=std_logic lab=vss}
T {reference divider 39 kohm: vref = vdd/2} 4540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -1100 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 -1130 0 1 {name=l137 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4600 -1070 0 1 {name=l138 sig_type=std_logic lab=vss}
T {reference decoupling 1.8 pF, one 30 x 30 unit} 4540 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MSNP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l960 sig_type=std_logic lab=g2np}
C {lab_pin.sym} 380 -200 0 0 {name=l961 sig_type=std_logic lab=settle}
C {lab_pin.sym} 420 -170 0 1 {name=l962 sig_type=std_logic lab=bn_aux}
C {lab_pin.sym} 420 -200 0 1 {name=l963 sig_type=std_logic lab=vss}
T {R_g bypass, nfet of a transmission gate: W 2 L 0.5 lvt, 17 kohm at most with its pfet from 0.4 to 1 V at ss_cold (0.22 us with C_c)} 340 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MSNPB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l964 sig_type=std_logic lab=bn_aux}
C {lab_pin.sym} 380 100 0 0 {name=l965 sig_type=std_logic lab=settle_bp}
C {lab_pin.sym} 420 130 0 1 {name=l966 sig_type=std_logic lab=g2np}
C {lab_pin.sym} 420 100 0 1 {name=l967 sig_type=std_logic lab=vdd}
T {pfet of the same gate, on its half's settle_b: conducts where the nfet fades near 1 V; L 0.5 keeps both off far below 1/R_g at 85 C} 340 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MSPP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l968 sig_type=std_logic lab=g2pp}
C {lab_pin.sym} 780 -200 0 0 {name=l969 sig_type=std_logic lab=settle}
C {lab_pin.sym} 820 -170 0 1 {name=l970 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 820 -200 0 1 {name=l971 sig_type=std_logic lab=vss}
T {R_g bypass, nfet of a transmission gate: W 2 L 0.5 lvt, 17 kohm at most with its pfet from 0.4 to 1 V at ss_cold (0.22 us with C_c)} 740 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MSPPB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l972 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 780 100 0 0 {name=l973 sig_type=std_logic lab=settle_bp}
C {lab_pin.sym} 820 130 0 1 {name=l974 sig_type=std_logic lab=g2pp}
C {lab_pin.sym} 820 100 0 1 {name=l975 sig_type=std_logic lab=vdd}
T {pfet of the same gate, on its half's settle_b: conducts where the nfet fades near 1 V; L 0.5 keeps both off far below 1/R_g at 85 C} 740 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MSNN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l976 sig_type=std_logic lab=g2nn}
C {lab_pin.sym} 1580 -200 0 0 {name=l977 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1620 -170 0 1 {name=l978 sig_type=std_logic lab=bn_aux}
C {lab_pin.sym} 1620 -200 0 1 {name=l979 sig_type=std_logic lab=vss}
T {R_g bypass, nfet of a transmission gate: W 2 L 0.5 lvt, 17 kohm at most with its pfet from 0.4 to 1 V at ss_cold (0.22 us with C_c)} 1540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=MSNNB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l980 sig_type=std_logic lab=bn_aux}
C {lab_pin.sym} 1580 100 0 0 {name=l981 sig_type=std_logic lab=settle_bn}
C {lab_pin.sym} 1620 130 0 1 {name=l982 sig_type=std_logic lab=g2nn}
C {lab_pin.sym} 1620 100 0 1 {name=l983 sig_type=std_logic lab=vdd}
T {pfet of the same gate, on its half's settle_b: conducts where the nfet fades near 1 V; L 0.5 keeps both off far below 1/R_g at 85 C} 1540 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -200 0 0 {name=MSPN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l984 sig_type=std_logic lab=g2pn}
C {lab_pin.sym} 1980 -200 0 0 {name=l985 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2020 -170 0 1 {name=l986 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 2020 -200 0 1 {name=l987 sig_type=std_logic lab=vss}
T {R_g bypass, nfet of a transmission gate: W 2 L 0.5 lvt, 17 kohm at most with its pfet from 0.4 to 1 V at ss_cold (0.22 us with C_c)} 1940 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MSPNB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l988 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 1980 100 0 0 {name=l989 sig_type=std_logic lab=settle_bn}
C {lab_pin.sym} 2020 130 0 1 {name=l990 sig_type=std_logic lab=g2pn}
C {lab_pin.sym} 2020 100 0 1 {name=l991 sig_type=std_logic lab=vdd}
T {pfet of the same gate, on its half's settle_b: conducts where the nfet fades near 1 V; L 0.5 keeps both off far below 1/R_g at 85 C} 1940 145 0 0 0.2 0.2 {}
T {bypass switch drive} 2500 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MSIPP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l992 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -200 0 0 {name=l993 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2520 -170 0 1 {name=l994 sig_type=std_logic lab=settle_bp}
C {lab_pin.sym} 2520 -200 0 1 {name=l995 sig_type=std_logic lab=vdd}
T {local inverter for the p half's pfets, drawn beside them, so the pin list stays as it was} 2440 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MSINP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l996 sig_type=std_logic lab=settle_bp}
C {lab_pin.sym} 2480 100 0 0 {name=l997 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2520 130 0 1 {name=l998 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l999 sig_type=std_logic lab=vss}
T {its nfet: drives two pfet gates of about 10 fF} 2440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MSIPN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 1 {name=l1100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -200 0 0 {name=l1101 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2920 -170 0 1 {name=l1102 sig_type=std_logic lab=settle_bn}
C {lab_pin.sym} 2920 -200 0 1 {name=l1103 sig_type=std_logic lab=vdd}
T {the n half's inverter} 2840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=MSINN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l1104 sig_type=std_logic lab=settle_bn}
C {lab_pin.sym} 2880 100 0 0 {name=l1105 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2920 130 0 1 {name=l1106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 100 0 1 {name=l1107 sig_type=std_logic lab=vss}
T {its nfet} 2840 145 0 0 0.2 0.2 {}
T {offset servo: out_p - out_n steers the M2P gate bias through R_g} 5000 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 -1400 0 0 {name=MVP L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -1430 0 1 {name=l920 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 5020 -1370 0 1 {name=l921 sig_type=std_logic lab=vtl}
C {lab_pin.sym} 4980 -1400 0 0 {name=l922 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 5020 -1400 0 1 {name=l923 sig_type=std_logic lab=vss}
T {servo pair, W 16 L 0.5 lvt: about 14 uA beside MXP, 8 um2 for 2.7 mV offset, low VGS for the tail at ss_cold} 4940 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 -1400 0 0 {name=MVN L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 -1430 0 1 {name=l924 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 5420 -1370 0 1 {name=l925 sig_type=std_logic lab=vtl}
C {lab_pin.sym} 5380 -1400 0 0 {name=l926 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 5420 -1400 0 1 {name=l927 sig_type=std_logic lab=vss}
T {servo pair, drains crossed: a high out_p lowers g2pn} 5340 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -1100 0 0 {name=MVT L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -1130 0 1 {name=l928 sig_type=std_logic lab=vtl}
C {lab_pin.sym} 5220 -1070 0 1 {name=l929 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5180 -1100 0 0 {name=l930 sig_type=std_logic lab=bn_cm}
C {lab_pin.sym} 5220 -1100 0 1 {name=l931 sig_type=std_logic lab=vss}
T {servo tail 40 uA, 2:1 of M7; with the 40 uA bp_aux sink M6PP and M6PN carry 80 uA} 5140 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 5000 -800 0 0 {name=RDP L=21.27 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 5000 -830 0 1 {name=l932 sig_type=std_logic lab=bp_aux}
C {lab_pin.sym} 5000 -770 0 1 {name=l933 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 4980 -800 0 0 {name=l934 sig_type=std_logic lab=vss}
T {servo load 4.8 kohm, kit width 1.41: 20 uA at any output common mode, loop gain 11 to 21 below 5 kHz} 4940 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 5400 -800 0 0 {name=RDN L=21.27 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -830 0 1 {name=l935 sig_type=std_logic lab=bp_aux}
C {lab_pin.sym} 5400 -770 0 1 {name=l936 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 5380 -800 0 0 {name=l937 sig_type=std_logic lab=vss}
T {servo load, n side} 5340 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 -1400 0 0 {name=MXP L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -1430 0 1 {name=l1000 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 5780 -1400 0 0 {name=l1001 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5820 -1370 0 1 {name=l1002 sig_type=std_logic lab=vtl}
C {lab_pin.sym} 5820 -1400 0 1 {name=l1003 sig_type=std_logic lab=vss}
T {servo catch, W 8 L 0.5 lvt on vref: takes the tail as the outputs fall, so bpp keeps its 20 uA and low outputs cannot weaken M2P} 5740 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6200 -1400 0 0 {name=MXN L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6220 -1430 0 1 {name=l1004 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 6180 -1400 0 0 {name=l1005 sig_type=std_logic lab=vref}
C {lab_pin.sym} 6220 -1370 0 1 {name=l1006 sig_type=std_logic lab=vtl}
C {lab_pin.sym} 6220 -1400 0 1 {name=l1007 sig_type=std_logic lab=vss}
T {its twin on bpn: about 30% of the tail in operation, loop gain 11 to 21} 6140 -1355 0 0 0.2 0.2 {}
