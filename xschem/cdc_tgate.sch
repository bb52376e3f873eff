v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -310 0 0 {name=p2 lab=VSSA}
C {iopin.sym} 0 -280 0 0 {name=p3 lab=A}
C {iopin.sym} 0 -250 0 0 {name=p4 lab=B}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=A}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=B}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSSA}
T {minimum L for least charge injection, 1 um keeps R below 20 kOhm at 1.62 V} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 10 0 1 {name=l5 lab=A}
C {lab_pin.sym} 180 40 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 220 70 0 1 {name=l7 lab=B}
C {lab_pin.sym} 220 40 0 1 {name=l8 lab=VDDA}
T {same size as M1 so the injected charges cancel near mid-supply} 260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 180 0 0 {name=M3 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 150 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 180 180 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 220 210 0 1 {name=l11 lab=ENB}
C {lab_pin.sym} 220 180 0 1 {name=l12 lab=VDDA}
T {HVT against power-down leakage, L=0.6 skips the ss model bin that leaks uA at L=0.4 to 0.5} 260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=ENB}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSSA}
T {L=0.5 against leakage, the inverter only drives M2} 260 290 0 0 0.2 0.2 {}
