v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -305 80 -305 {}
L 4 80 -305 80 305 {}
L 4 80 305 -80 305 {}
L 4 -80 305 -80 -305 {}
B 5 97.5 -287.5 102.5 -283.5 {name=TOP dir=inout}
L 4 100 -285 80 -285 {}
T {TOP} 75 -292 0 1 0.15 0.15 {}
B 5 -102.5 -257.5 -97.5 -253.5 {name=B0 dir=in}
L 4 -100 -255 -80 -255 {}
T {B0} -75 -262 0 0 0.15 0.15 {}
B 5 -102.5 -227.5 -97.5 -223.5 {name=B1 dir=in}
L 4 -100 -225 -80 -225 {}
T {B1} -75 -232 0 0 0.15 0.15 {}
B 5 -102.5 -197.5 -97.5 -193.5 {name=B2 dir=in}
L 4 -100 -195 -80 -195 {}
T {B2} -75 -202 0 0 0.15 0.15 {}
B 5 -102.5 -167.5 -97.5 -163.5 {name=B3 dir=in}
L 4 -100 -165 -80 -165 {}
T {B3} -75 -172 0 0 0.15 0.15 {}
B 5 -102.5 -137.5 -97.5 -133.5 {name=B4 dir=in}
L 4 -100 -135 -80 -135 {}
T {B4} -75 -142 0 0 0.15 0.15 {}
B 5 -102.5 -107.5 -97.5 -103.5 {name=B5 dir=in}
L 4 -100 -105 -80 -105 {}
T {B5} -75 -112 0 0 0.15 0.15 {}
B 5 -102.5 -77.5 -97.5 -73.5 {name=B6 dir=in}
L 4 -100 -75 -80 -75 {}
T {B6} -75 -82 0 0 0.15 0.15 {}
B 5 -102.5 -47.5 -97.5 -43.5 {name=B7 dir=in}
L 4 -100 -45 -80 -45 {}
T {B7} -75 -52 0 0 0.15 0.15 {}
B 5 -102.5 -17.5 -97.5 -13.5 {name=B8 dir=in}
L 4 -100 -15 -80 -15 {}
T {B8} -75 -22 0 0 0.15 0.15 {}
B 5 -102.5 13.5 -97.5 17.5 {name=B9 dir=in}
L 4 -100 15 -80 15 {}
T {B9} -75 8 0 0 0.15 0.15 {}
B 5 -102.5 43.5 -97.5 47.5 {name=B10 dir=in}
L 4 -100 45 -80 45 {}
T {B10} -75 38 0 0 0.15 0.15 {}
B 5 -102.5 73.5 -97.5 77.5 {name=B11 dir=in}
L 4 -100 75 -80 75 {}
T {B11} -75 68 0 0 0.15 0.15 {}
B 5 -102.5 103.5 -97.5 107.5 {name=B12 dir=in}
L 4 -100 105 -80 105 {}
T {B12} -75 98 0 0 0.15 0.15 {}
B 5 -102.5 133.5 -97.5 137.5 {name=B13 dir=in}
L 4 -100 135 -80 135 {}
T {B13} -75 128 0 0 0.15 0.15 {}
B 5 -102.5 163.5 -97.5 167.5 {name=B14 dir=in}
L 4 -100 165 -80 165 {}
T {B14} -75 158 0 0 0.15 0.15 {}
B 5 -102.5 193.5 -97.5 197.5 {name=B15 dir=in}
L 4 -100 195 -80 195 {}
T {B15} -75 188 0 0 0.15 0.15 {}
B 5 -102.5 223.5 -97.5 227.5 {name=BOFF dir=in}
L 4 -100 225 -80 225 {}
T {BOFF} -75 218 0 0 0.15 0.15 {}
B 5 -102.5 253.5 -97.5 257.5 {name=VSSA dir=inout}
L 4 -100 255 -80 255 {}
T {VSSA} -75 248 0 0 0.15 0.15 {}
T {@symname} -80 -335 0 0 0.2 0.2 {}
T {@name} 60 -335 0 0 0.2 0.2 {}
