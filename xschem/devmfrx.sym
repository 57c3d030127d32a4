v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path devmfrx.sym]]/../spice/devmfrx.spice])"
}
V {}
S {}
E {}
P 4 5 -120 -80 120 -80 120 80 -120 80 -120 -80 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=rf dir=in}
L 4 -140 -60 -120 -60 {}
T {rf} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=lo_0 dir=in}
L 4 -140 -40 -120 -40 {}
T {lo_0} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=lo_90 dir=in}
L 4 -140 -20 -120 -20 {}
T {lo_90} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=lo_180 dir=in}
L 4 -140 0 -120 0 {}
T {lo_180} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=lo_270 dir=in}
L 4 -140 20 -120 20 {}
T {lo_270} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=bbi_p dir=out}
L 4 120 -60 140 -60 {}
T {bbi_p} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=bbi_n dir=out}
L 4 120 -40 140 -40 {}
T {bbi_n} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=bbq_p dir=out}
L 4 120 -20 140 -20 {}
T {bbq_p} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=bbq_n dir=out}
L 4 120 0 140 0 {}
T {bbq_n} 115 -6 0 1 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ibias dir=in}
L 4 -140 40 -120 40 {}
T {ibias} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=nc_en dir=in}
L 4 -140 60 -120 60 {}
T {nc_en} -115 54 0 0 0.2 0.2 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vdd dir=inout}
L 4 -40 100 -40 80 {}
T {vdd} -46 72 3 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vddlo dir=inout}
L 4 0 100 0 80 {}
T {vddlo} -6 72 3 0 0.2 0.2 {}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
L 4 40 100 40 80 {}
T {vss} 34 72 3 0 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} -40 -130 0 0 0.25 0.25 {}
