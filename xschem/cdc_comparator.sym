v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -125 80 -125 {}
L 4 80 -125 80 125 {}
L 4 80 125 -80 125 {}
L 4 -80 125 -80 -125 {}
B 5 -102.5 -107.5 -97.5 -103.5 {name=VDDA dir=inout}
L 4 -100 -105 -80 -105 {}
T {VDDA} -75 -112 0 0 0.15 0.15 {}
B 5 -102.5 -77.5 -97.5 -73.5 {name=VSSA dir=inout}
L 4 -100 -75 -80 -75 {}
T {VSSA} -75 -82 0 0 0.15 0.15 {}
B 5 -102.5 -47.5 -97.5 -43.5 {name=INP1 dir=in}
L 4 -100 -45 -80 -45 {}
T {INP1} -75 -52 0 0 0.15 0.15 {}
B 5 -102.5 -17.5 -97.5 -13.5 {name=INN1 dir=in}
L 4 -100 -15 -80 -15 {}
T {INN1} -75 -22 0 0 0.15 0.15 {}
B 5 -102.5 13.5 -97.5 17.5 {name=INP2 dir=in}
L 4 -100 15 -80 15 {}
T {INP2} -75 8 0 0 0.15 0.15 {}
B 5 -102.5 43.5 -97.5 47.5 {name=INN2 dir=in}
L 4 -100 45 -80 45 {}
T {INN2} -75 38 0 0 0.15 0.15 {}
B 5 -102.5 73.5 -97.5 77.5 {name=STROBE dir=in}
L 4 -100 75 -80 75 {}
T {STROBE} -75 68 0 0 0.15 0.15 {}
B 5 97.5 -107.5 102.5 -103.5 {name=COMP dir=out}
L 4 100 -105 80 -105 {}
T {COMP} 75 -112 0 1 0.15 0.15 {}
T {@symname} -80 -155 0 0 0.2 0.2 {}
T {@name} 60 -155 0 0 0.2 0.2 {}
