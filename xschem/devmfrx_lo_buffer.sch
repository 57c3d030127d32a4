v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=in}
C {opin.sym} -400 -760 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=vddlo}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=vss}
T {devmfrx_lo_buffer.sch: two-inverter LO phase driver} 0 -900 0 0 0.4 0.4 {}
T {First inverter} 0 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -650 0 0 {name=MP1 L=0.15 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -650 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -680 0 1 {name=l2 lab=vddlo}
C {lab_pin.sym} 120 -620 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 120 -650 0 1 {name=l4 lab=vddlo}
T {W 24 um, 3 times MN1: the ratio that centres the threshold} 180 -690 0 0 0.2 0.2 {}
T {and sets the pulse width of both stages.} 180 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -450 0 0 {name=MN1 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -450 0 0 {name=l5 lab=in}
C {lab_pin.sym} 120 -480 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 120 -420 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -450 0 1 {name=l8 lab=vss}
T {W 8 um, 2 fingers: about 35 fF on the 100 ohm LO source,} 180 -490 0 0 0.2 0.2 {}
T {fan-out 4 into the last inverter.} 180 -470 0 0 0.2 0.2 {}
T {Last inverter} 700 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -650 0 0 {name=MP2 L=0.15 W=96 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -650 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 820 -680 0 1 {name=l10 lab=vddlo}
C {lab_pin.sym} 820 -620 0 1 {name=l11 lab=out}
C {lab_pin.sym} 820 -650 0 1 {name=l12 lab=vddlo}
T {W 96 um, 12 fingers: strong pull-up for the switch turn-on,} 880 -690 0 0 0.2 0.2 {}
T {at least 23.2% conducting at ss_cold up to 1.1 GHz.} 880 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MN2 L=0.15 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -450 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 820 -480 0 1 {name=l14 lab=out}
C {lab_pin.sym} 820 -420 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 -450 0 1 {name=l16 lab=vss}
T {W 32 um, 8 fingers: fan-out 1.5 into one switch gate (130 fF)} 880 -490 0 0 0.2 0.2 {}
T {and 75 fF of drawn route, 24.9% window at ff_cold.} 880 -470 0 0 0.2 0.2 {}
