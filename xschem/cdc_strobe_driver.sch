v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobe driver and threshold plates} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} 0 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -410 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=STROBE}
C {opin.sym} 0 -350 0 0 {name=p4 lab=PLATEH}
C {opin.sym} 0 -320 0 0 {name=p5 lab=PLATEL}
C {opin.sym} 0 -290 0 0 {name=p6 lab=STROBED}
T {The plates move with the strobe from the phase generator, and the comparators are strobed about 5 ns later, so each threshold has settled before they decide. The sampled copies of VMID are already released by then.} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=M1 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l_M1_d lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l_M1_g lab=STROBE}
C {lab_pin.sym} 220 30 0 1 {name=l_M1_s lab=PLATEL}
C {lab_pin.sym} 220 0 0 1 {name=l_M1_b lab=VDDA}
T {plate inverter, HVT and L=0.6 against power-down leakage} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 120 0 1 {name=l_M2_d lab=PLATEL}
C {lab_pin.sym} 180 150 0 0 {name=l_M2_g lab=STROBE}
C {lab_pin.sym} 220 180 0 1 {name=l_M2_s lab=VSSA}
C {lab_pin.sym} 220 150 0 1 {name=l_M2_b lab=VSSA}
T {drops the lower plate at the strobe and turns M3 on. W=1 keeps the upper plate ahead of the strobe at sf and cold. L=0.5 against leakage} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M3 L=0.6 W=1.26 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l_M3_d lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l_M3_g lab=PLATEL}
C {lab_pin.sym} 620 30 0 1 {name=l_M3_s lab=PLATEH}
C {lab_pin.sym} 620 0 0 1 {name=l_M3_b lab=VDDA}
T {raises the upper plate's 3.8 um MIM, which also starts the slow stage. At W=0.42 it settled after the strobe at sf and cold, W=1.26 leaves at least 1.98 ns} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 120 0 1 {name=l_M4_d lab=PLATEH}
C {lab_pin.sym} 580 150 0 0 {name=l_M4_g lab=PLATEL}
C {lab_pin.sym} 620 180 0 1 {name=l_M4_s lab=VSSA}
C {lab_pin.sym} 620 150 0 1 {name=l_M4_b lab=VSSA}
T {L=0.5 against leakage} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=M5 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l_M5_d lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l_M5_g lab=PLATEH}
C {lab_pin.sym} 1020 30 0 1 {name=l_M5_s lab=SLOW}
C {lab_pin.sym} 1020 0 0 1 {name=l_M5_b lab=VDDA}
T {slow stage, L=4 and the load below set about 5 ns} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 120 0 1 {name=l_M6_d lab=SLOW}
C {lab_pin.sym} 980 150 0 0 {name=l_M6_g lab=PLATEH}
C {lab_pin.sym} 1020 180 0 1 {name=l_M6_s lab=VSSA}
C {lab_pin.sym} 1020 150 0 1 {name=l_M6_b lab=VSSA}
T {as M5} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 270 0 1 {name=l_M7_d lab=VSSA}
C {lab_pin.sym} 980 300 0 0 {name=l_M7_g lab=SLOW}
C {lab_pin.sym} 1020 330 0 1 {name=l_M7_s lab=VSSA}
C {lab_pin.sym} 1020 300 0 1 {name=l_M7_b lab=VSSA}
T {gate load of the slow stage, about 17 fF} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=M8 L=0.6 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l_M8_d lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l_M8_g lab=SLOW}
C {lab_pin.sym} 1420 30 0 1 {name=l_M8_s lab=STROBED}
C {lab_pin.sym} 1420 0 0 1 {name=l_M8_b lab=VDDA}
T {drives three comparator tails and their wire with an edge of about 1 ns, so each latch regenerates from a clean start} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 120 0 1 {name=l_M9_d lab=STROBED}
C {lab_pin.sym} 1380 150 0 0 {name=l_M9_g lab=SLOW}
C {lab_pin.sym} 1420 180 0 1 {name=l_M9_s lab=VSSA}
C {lab_pin.sym} 1420 150 0 1 {name=l_M9_b lab=VSSA}
T {pulls the tails off quickly, L=0.5 against leakage} 1460 140 0 0 0.2 0.2 {}
