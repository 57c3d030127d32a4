v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devmfrx.sym} 0 0 0 0 {name=xrx}
C {lab_pin.sym} -140 -60 0 0 {name=p1 lab=rf}
C {lab_pin.sym} -140 -40 0 0 {name=p2 lab=lo_0}
C {lab_pin.sym} -140 -20 0 0 {name=p3 lab=lo_90}
C {lab_pin.sym} -140 0 0 0 {name=p4 lab=lo_180}
C {lab_pin.sym} -140 20 0 0 {name=p5 lab=lo_270}
C {lab_pin.sym} 140 -60 0 1 {name=p6 lab=bbi_p}
C {lab_pin.sym} 140 -40 0 1 {name=p7 lab=bbi_n}
C {lab_pin.sym} 140 -20 0 1 {name=p8 lab=bbq_p}
C {lab_pin.sym} 140 0 0 1 {name=p9 lab=bbq_n}
C {lab_pin.sym} -140 40 0 0 {name=p10 lab=ibias}
C {lab_pin.sym} -140 60 0 0 {name=p11 lab=nc_en}
C {lab_pin.sym} -40 100 0 0 {name=p12 lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=p13 lab=vddlo}
C {lab_pin.sym} 40 100 0 1 {name=p14 lab=vss}
