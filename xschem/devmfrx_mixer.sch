v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=rf}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=g_0}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=g_90}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=g_180}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=g_270}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=bb_0}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=bb_90}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=bb_180}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=bb_270}
C {iopin.sym} -400 -440 0 0 {name=p10 lab=vss}
T {devmfrx_mixer.sch: DC block, switches and N-path capacitors} 0 -900 0 0 0.4 0.4 {}
T {DC block} 0 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -650 0 0 {name=Cdc model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {lab_pin.sym} 100 -680 0 1 {name=l1 lab=rfi}
C {lab_pin.sym} 100 -620 0 1 {name=l2 lab=rf}
T {33 units of 30 x 30 um, 60.05 pF at tt (1.820 pF each): 5.3 ohm at 0.5 GHz.} 160 -770 0 0 0.2 0.2 {}
T {48 units of 25 x 25 um gave 60.79 pF, 34 units would give 61.87 pF.} 160 -750 0 0 0.2 0.2 {}
T {The generator draws units up to 30 um, which packs the largest capacitor best.} 160 -730 0 0 0.2 0.2 {}
T {Bottom plate (c1, metal3) on rf, top plate on rfi.} 160 -710 0 0 0.2 0.2 {}
T {Its 0.48 pF to substrate as drawn only loads the 50 ohm pin there.} 160 -690 0 0 0.2 0.2 {}
T {On rfi it would be shared between phases at every edge.} 160 -670 0 0 0.2 0.2 {}
T {Switches and N-path capacitors} 0 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M0 L=0.15 W=120 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l3 lab=rfi}
C {lab_pin.sym} 80 -300 0 0 {name=l4 lab=g_0}
C {lab_pin.sym} 120 -270 0 1 {name=l5 lab=bb_0}
C {lab_pin.sym} 120 -300 0 1 {name=l6 lab=vss}
T {W 120 um, 30 fingers of 4 um: Ron 10 ohm at tt,} 180 -360 0 0 0.2 0.2 {}
T {16.5 ohm at ss_hot. W 64 um gave 19 ohm and 1.2 dB less gain.} 180 -340 0 0 0.2 0.2 {}
T {Drawn as two halves of W 60 um in 15 fingers on a diagonal} 180 -320 0 0 0.2 0.2 {}
T {of the common-centroid quad. LVS merges them into this device.} 180 -300 0 0 0.2 0.2 {}
T {Each half has eight strips on rfi and eight on the bb node.} 180 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -100 0 0 {name=Cn0 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l7 lab=bb_0}
C {lab_pin.sym} 120 -70 0 1 {name=l8 lab=vss}
T {8 units of 25 x 25 um, 10 pF: holds charge} 180 -120 0 0 0.2 0.2 {}
T {through the 1.5 ns off time at 0.5 GHz.} 180 -100 0 0 0.2 0.2 {}
T {Bottom plate on vss.} 180 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M90 L=0.15 W=120 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l9 lab=rfi}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=g_90}
C {lab_pin.sym} 820 -270 0 1 {name=l11 lab=bb_90}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=vss}
T {W 120 um, 30 fingers of 4 um: Ron 10 ohm at tt,} 880 -360 0 0 0.2 0.2 {}
T {16.5 ohm at ss_hot. W 64 um gave 19 ohm and 1.2 dB less gain.} 880 -340 0 0 0.2 0.2 {}
T {Drawn as two halves of W 60 um in 15 fingers on a diagonal} 880 -320 0 0 0.2 0.2 {}
T {of the common-centroid quad. LVS merges them into this device.} 880 -300 0 0 0.2 0.2 {}
T {Each half has eight strips on rfi and eight on the bb node.} 880 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -100 0 0 {name=Cn90 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l13 lab=bb_90}
C {lab_pin.sym} 820 -70 0 1 {name=l14 lab=vss}
T {8 units of 25 x 25 um, 10 pF: holds charge} 880 -120 0 0 0.2 0.2 {}
T {through the 1.5 ns off time at 0.5 GHz.} 880 -100 0 0 0.2 0.2 {}
T {Bottom plate on vss.} 880 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M180 L=0.15 W=120 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l15 lab=rfi}
C {lab_pin.sym} 1480 -300 0 0 {name=l16 lab=g_180}
C {lab_pin.sym} 1520 -270 0 1 {name=l17 lab=bb_180}
C {lab_pin.sym} 1520 -300 0 1 {name=l18 lab=vss}
T {W 120 um, 30 fingers of 4 um: Ron 10 ohm at tt,} 1580 -360 0 0 0.2 0.2 {}
T {16.5 ohm at ss_hot. W 64 um gave 19 ohm and 1.2 dB less gain.} 1580 -340 0 0 0.2 0.2 {}
T {Drawn as two halves of W 60 um in 15 fingers on a diagonal} 1580 -320 0 0 0.2 0.2 {}
T {of the common-centroid quad. LVS merges them into this device.} 1580 -300 0 0 0.2 0.2 {}
T {Each half has eight strips on rfi and eight on the bb node.} 1580 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -100 0 0 {name=Cn180 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l19 lab=bb_180}
C {lab_pin.sym} 1520 -70 0 1 {name=l20 lab=vss}
T {8 units of 25 x 25 um, 10 pF: holds charge} 1580 -120 0 0 0.2 0.2 {}
T {through the 1.5 ns off time at 0.5 GHz.} 1580 -100 0 0 0.2 0.2 {}
T {Bottom plate on vss.} 1580 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=M270 L=0.15 W=120 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l21 lab=rfi}
C {lab_pin.sym} 2180 -300 0 0 {name=l22 lab=g_270}
C {lab_pin.sym} 2220 -270 0 1 {name=l23 lab=bb_270}
C {lab_pin.sym} 2220 -300 0 1 {name=l24 lab=vss}
T {W 120 um, 30 fingers of 4 um: Ron 10 ohm at tt,} 2280 -360 0 0 0.2 0.2 {}
T {16.5 ohm at ss_hot. W 64 um gave 19 ohm and 1.2 dB less gain.} 2280 -340 0 0 0.2 0.2 {}
T {Drawn as two halves of W 60 um in 15 fingers on a diagonal} 2280 -320 0 0 0.2 0.2 {}
T {of the common-centroid quad. LVS merges them into this device.} 2280 -300 0 0 0.2 0.2 {}
T {Each half has eight strips on rfi and eight on the bb node.} 2280 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -100 0 0 {name=Cn270 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l25 lab=bb_270}
C {lab_pin.sym} 2220 -70 0 1 {name=l26 lab=vss}
T {8 units of 25 x 25 um, 10 pF: holds charge} 2280 -120 0 0 0.2 0.2 {}
T {through the 1.5 ns off time at 0.5 GHz.} 2280 -100 0 0 0.2 0.2 {}
T {Bottom plate on vss.} 2280 -80 0 0 0.2 0.2 {}
