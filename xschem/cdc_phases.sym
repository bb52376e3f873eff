v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -155 80 -155 {}
L 4 80 -155 80 155 {}
L 4 80 155 -80 155 {}
L 4 -80 155 -80 -155 {}
B 5 -102.5 -137.5 -97.5 -133.5 {name=VDDA dir=inout}
L 4 -100 -135 -80 -135 {}
T {VDDA} -75 -142 0 0 0.15 0.15 {}
B 5 -102.5 -107.5 -97.5 -103.5 {name=VSSA dir=inout}
L 4 -100 -105 -80 -105 {}
T {VSSA} -75 -112 0 0 0.15 0.15 {}
B 5 -102.5 -77.5 -97.5 -73.5 {name=CLK dir=in}
L 4 -100 -75 -80 -75 {}
T {CLK} -75 -82 0 0 0.15 0.15 {}
B 5 -102.5 -47.5 -97.5 -43.5 {name=PD dir=in}
L 4 -100 -45 -80 -45 {}
T {PD} -75 -52 0 0 0.15 0.15 {}
B 5 -102.5 -17.5 -97.5 -13.5 {name=RST1 dir=in}
L 4 -100 -15 -80 -15 {}
T {RST1} -75 -22 0 0 0.15 0.15 {}
B 5 -102.5 13.5 -97.5 17.5 {name=RST2 dir=in}
L 4 -100 15 -80 15 {}
T {RST2} -75 8 0 0 0.15 0.15 {}
B 5 97.5 -137.5 102.5 -133.5 {name=PHI1 dir=out}
L 4 100 -135 80 -135 {}
T {PHI1} 75 -142 0 1 0.15 0.15 {}
B 5 97.5 -107.5 102.5 -103.5 {name=PHI2E dir=out}
L 4 100 -105 80 -105 {}
T {PHI2E} 75 -112 0 1 0.15 0.15 {}
B 5 97.5 -77.5 102.5 -73.5 {name=PHI2 dir=out}
L 4 100 -75 80 -75 {}
T {PHI2} 75 -82 0 1 0.15 0.15 {}
B 5 97.5 -47.5 102.5 -43.5 {name=PHI1P dir=out}
L 4 100 -45 80 -45 {}
T {PHI1P} 75 -52 0 1 0.15 0.15 {}
B 5 97.5 -17.5 102.5 -13.5 {name=STROBE dir=out}
L 4 100 -15 80 -15 {}
T {STROBE} 75 -22 0 1 0.15 0.15 {}
B 5 97.5 13.5 102.5 17.5 {name=R1 dir=out}
L 4 100 15 80 15 {}
T {R1} 75 8 0 1 0.15 0.15 {}
B 5 97.5 43.5 102.5 47.5 {name=R1B dir=out}
L 4 100 45 80 45 {}
T {R1B} 75 38 0 1 0.15 0.15 {}
B 5 97.5 73.5 102.5 77.5 {name=R2 dir=out}
L 4 100 75 80 75 {}
T {R2} 75 68 0 1 0.15 0.15 {}
B 5 97.5 103.5 102.5 107.5 {name=R2B dir=out}
L 4 100 105 80 105 {}
T {R2B} 75 98 0 1 0.15 0.15 {}
T {@symname} -80 -185 0 0 0.2 0.2 {}
T {@name} 60 -185 0 0 0.2 0.2 {}
