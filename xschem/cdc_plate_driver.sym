v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -95 80 -95 {}
L 4 80 -95 80 95 {}
L 4 80 95 -80 95 {}
L 4 -80 95 -80 -95 {}
B 5 -102.5 -77.5 -97.5 -73.5 {name=VREF dir=inout}
L 4 -100 -75 -80 -75 {}
T {VREF} -75 -82 0 0 0.15 0.15 {}
B 5 -102.5 -17.5 -97.5 -13.5 {name=VSSA dir=inout}
L 4 -100 -15 -80 -15 {}
T {VSSA} -75 -22 0 0 0.15 0.15 {}
B 5 -102.5 13.5 -97.5 17.5 {name=SEL dir=in}
L 4 -100 15 -80 15 {}
T {SEL} -75 8 0 0 0.15 0.15 {}
B 5 -102.5 43.5 -97.5 47.5 {name=PHASE dir=in}
L 4 -100 45 -80 45 {}
T {PHASE} -75 38 0 0 0.15 0.15 {}
B 5 97.5 -77.5 102.5 -73.5 {name=PLATE dir=out}
L 4 100 -75 80 -75 {}
T {PLATE} 75 -82 0 1 0.15 0.15 {}
T {@symname} -80 -125 0 0 0.2 0.2 {}
T {@name} 60 -125 0 0 0.2 0.2 {}
