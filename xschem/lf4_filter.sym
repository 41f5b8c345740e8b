v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path lf4_filter.sym]]/../netlists/lf4_filter.spice])"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 7 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=in dir=in}
T {in} -105 -92 0 0 0.2 0.2 {}
L 7 120 -80 140 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=out dir=out}
T {out} 105 -92 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=t0 dir=in}
T {t0} -105 -32 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=t1 dir=in}
T {t1} -105 -12 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=t2 dir=in}
T {t2} -105 8 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=t3 dir=in}
T {t3} -105 28 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=t4 dir=in}
T {t4} -105 48 0 0 0.2 0.2 {}
L 7 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
T {vdd} 0 -105 0 0 0.2 0.2 {}
L 7 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vss} 0 105 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -135 0 0 0.2 0.2 {}
