v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSSA dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=PD dir=in}
L 4 0 -100 0 -80 {}
T {VDDA} 5 -75 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
T {VSSA} 5 55 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {INP} -75 -47 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {INN} -75 -17 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
T {OUT} 75 -7 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {IBIAS} -75 13 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {PD} -75 43 0 0 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
