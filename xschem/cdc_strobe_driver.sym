v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -95 80 -95 {}
L 4 80 -95 80 105 {}
L 4 80 105 -80 105 {}
L 4 -80 105 -80 -95 {}
B 5 -102.5 -77.5 -97.5 -73.5 {name=VDDA dir=inout}
L 4 -100 -75 -80 -75 {}
T {VDDA} -75 -82 0 0 0.15 0.15 {}
B 5 -102.5 -47.5 -97.5 -43.5 {name=VSSA dir=inout}
L 4 -100 -45 -80 -45 {}
T {VSSA} -75 -52 0 0 0.15 0.15 {}
B 5 -102.5 -17.5 -97.5 -13.5 {name=STROBE dir=in}
L 4 -100 -15 -80 -15 {}
T {STROBE} -75 -22 0 0 0.15 0.15 {}
B 5 -102.5 12.5 -97.5 16.5 {name=PLATEH dir=out}
L 4 -100 15 -80 15 {}
T {PLATEH} -75 8 0 0 0.15 0.15 {}
B 5 -102.5 42.5 -97.5 46.5 {name=PLATEL dir=out}
L 4 -100 45 -80 45 {}
T {PLATEL} -75 38 0 0 0.15 0.15 {}
B 5 -102.5 72.5 -97.5 76.5 {name=STROBED dir=out}
L 4 -100 75 -80 75 {}
T {STROBED} -75 68 0 0 0.15 0.15 {}
T {@symname} -80 -125 0 0 0.2 0.2 {}
T {@name} 60 -125 0 0 0.2 0.2 {}
