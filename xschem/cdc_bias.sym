v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDDA dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSSA dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=PD dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=IBIAS1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IBIAS2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VMID dir=out}
T {@symname} -60 60 0 0 0.3 0.3 {}
T {@name} -60 -130 0 0 0.3 0.3 {}
T {VDDA} -75 -70 0 0 0.2 0.2 {}
T {VSSA} -75 -30 0 0 0.2 0.2 {}
T {PD} -75 10 0 0 0.2 0.2 {}
T {IBIAS1} 75 -70 0 1 0.2 0.2 {}
T {IBIAS2} 75 -30 0 1 0.2 0.2 {}
T {VMID} 75 10 0 1 0.2 0.2 {}
