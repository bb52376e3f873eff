v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock phases} 0 -720 0 0 0.4 0.4 {}
C {iopin.sym} 0 -640 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -610 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 0 -580 0 0 {name=p3 lab=CLK}
C {ipin.sym} 0 -550 0 0 {name=p4 lab=PD}
C {ipin.sym} 0 -520 0 0 {name=p5 lab=RST1}
C {ipin.sym} 0 -490 0 0 {name=p6 lab=RST2}
C {opin.sym} 0 -460 0 0 {name=p7 lab=PHI1}
C {opin.sym} 0 -430 0 0 {name=p8 lab=PHI2E}
C {opin.sym} 0 -400 0 0 {name=p9 lab=PHI2}
C {opin.sym} 0 -370 0 0 {name=p10 lab=PHI1P}
C {opin.sym} 0 -340 0 0 {name=p11 lab=STROBE}
C {opin.sym} 0 -310 0 0 {name=p12 lab=R1}
C {opin.sym} 0 -280 0 0 {name=p13 lab=R1B}
C {opin.sym} 0 -250 0 0 {name=p14 lab=R2}
C {opin.sym} 0 -220 0 0 {name=p15 lab=R2B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=U1P L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 1 {name=l_U1P_d lab=CLKB}
C {lab_pin.sym} 380 0 0 0 {name=l_U1P_g lab=CLK}
C {lab_pin.sym} 420 -30 0 1 {name=l_U1P_s lab=VDDA}
C {lab_pin.sym} 420 0 0 1 {name=l_U1P_b lab=VDDA}
T {input buffer, the only load on CLK} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=U1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 120 0 1 {name=l_U1N_d lab=CLKB}
C {lab_pin.sym} 380 150 0 0 {name=l_U1N_g lab=CLK}
C {lab_pin.sym} 420 180 0 1 {name=l_U1N_s lab=VSSA}
C {lab_pin.sym} 420 150 0 1 {name=l_U1N_b lab=VSSA}
T {input buffer, the only load on CLK} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=U2P L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 30 0 1 {name=l_U2P_d lab=PDB}
C {lab_pin.sym} 780 0 0 0 {name=l_U2P_g lab=PD}
C {lab_pin.sym} 820 -30 0 1 {name=l_U2P_s lab=VDDA}
C {lab_pin.sym} 820 0 0 1 {name=l_U2P_b lab=VDDA}
T {input buffer, the only load on PD} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=U2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 120 0 1 {name=l_U2N_d lab=PDB}
C {lab_pin.sym} 780 150 0 0 {name=l_U2N_g lab=PD}
C {lab_pin.sym} 820 180 0 1 {name=l_U2N_s lab=VSSA}
C {lab_pin.sym} 820 150 0 1 {name=l_U2N_b lab=VSSA}
T {input buffer, the only load on PD} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=U4AP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 1 {name=l_U4AP_d lab=U4_m}
C {lab_pin.sym} 1180 0 0 0 {name=l_U4AP_g lab=CLKB}
C {lab_pin.sym} 1220 -30 0 1 {name=l_U4AP_s lab=VDDA}
C {lab_pin.sym} 1220 0 0 1 {name=l_U4AP_b lab=VDDA}
T {slow stage, L=4 sets about 5 ns} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=U4AN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 120 0 1 {name=l_U4AN_d lab=U4_m}
C {lab_pin.sym} 1180 150 0 0 {name=l_U4AN_g lab=CLKB}
C {lab_pin.sym} 1220 180 0 1 {name=l_U4AN_s lab=VSSA}
C {lab_pin.sym} 1220 150 0 1 {name=l_U4AN_b lab=VSSA}
T {slow stage, L=4 sets about 5 ns} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=U4CA L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l_U4CA_d lab=VSSA}
C {lab_pin.sym} 1580 0 0 0 {name=l_U4CA_g lab=U4_m}
C {lab_pin.sym} 1620 30 0 1 {name=l_U4CA_s lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=l_U4CA_b lab=VSSA}
T {17 fF load for the slow edge} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=U4BP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 30 0 1 {name=l_U4BP_d lab=CLKBD}
C {lab_pin.sym} 1980 0 0 0 {name=l_U4BP_g lab=U4_m}
C {lab_pin.sym} 2020 -30 0 1 {name=l_U4BP_s lab=VDDA}
C {lab_pin.sym} 2020 0 0 1 {name=l_U4BP_b lab=VDDA}
T {slow stage} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=U4BN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 120 0 1 {name=l_U4BN_d lab=CLKBD}
C {lab_pin.sym} 1980 150 0 0 {name=l_U4BN_g lab=U4_m}
C {lab_pin.sym} 2020 180 0 1 {name=l_U4BN_s lab=VSSA}
C {lab_pin.sym} 2020 150 0 1 {name=l_U4BN_b lab=VSSA}
T {slow stage} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=U4CB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 1 {name=l_U4CB_d lab=VSSA}
C {lab_pin.sym} 2380 0 0 0 {name=l_U4CB_g lab=CLKBD}
C {lab_pin.sym} 2420 30 0 1 {name=l_U4CB_s lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l_U4CB_b lab=VSSA}
T {17 fF load} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 0 0 0 {name=U5PA L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 30 0 1 {name=l_U5PA_d lab=REQ1}
C {lab_pin.sym} 2780 0 0 0 {name=l_U5PA_g lab=CLKBD}
C {lab_pin.sym} 2820 -30 0 1 {name=l_U5PA_s lab=VDDA}
C {lab_pin.sym} 2820 0 0 1 {name=l_U5PA_b lab=VDDA}
T {phase 1 request, also held in power-down} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 150 0 0 {name=U5PB L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 180 0 1 {name=l_U5PB_d lab=REQ1}
C {lab_pin.sym} 2780 150 0 0 {name=l_U5PB_g lab=PDB}
C {lab_pin.sym} 2820 120 0 1 {name=l_U5PB_s lab=VDDA}
C {lab_pin.sym} 2820 150 0 1 {name=l_U5PB_b lab=VDDA}
T {phase 1 request, also held in power-down} 2860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=U5NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 270 0 1 {name=l_U5NA_d lab=REQ1}
C {lab_pin.sym} 2780 300 0 0 {name=l_U5NA_g lab=CLKBD}
C {lab_pin.sym} 2820 330 0 1 {name=l_U5NA_s lab=U5_s}
C {lab_pin.sym} 2820 300 0 1 {name=l_U5NA_b lab=VSSA}
T {phase 1 request, also held in power-down} 2860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 450 0 0 {name=U5NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 420 0 1 {name=l_U5NB_d lab=U5_s}
C {lab_pin.sym} 2780 450 0 0 {name=l_U5NB_g lab=PDB}
C {lab_pin.sym} 2820 480 0 1 {name=l_U5NB_s lab=VSSA}
C {lab_pin.sym} 2820 450 0 1 {name=l_U5NB_b lab=VSSA}
T {phase 1 request, also held in power-down} 2860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 0 0 0 {name=U6P L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 30 0 1 {name=l_U6P_d lab=REQ2}
C {lab_pin.sym} 3180 0 0 0 {name=l_U6P_g lab=REQ1}
C {lab_pin.sym} 3220 -30 0 1 {name=l_U6P_s lab=VDDA}
C {lab_pin.sym} 3220 0 0 1 {name=l_U6P_b lab=VDDA}
T {phase 2 request} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 150 0 0 {name=U6N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 120 0 1 {name=l_U6N_d lab=REQ2}
C {lab_pin.sym} 3180 150 0 0 {name=l_U6N_g lab=REQ1}
C {lab_pin.sym} 3220 180 0 1 {name=l_U6N_s lab=VSSA}
C {lab_pin.sym} 3220 150 0 1 {name=l_U6N_b lab=VSSA}
T {phase 2 request} 3260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 0 0 0 {name=U7PA L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 30 0 1 {name=l_U7PA_d lab=U7_s}
C {lab_pin.sym} 3580 0 0 0 {name=l_U7PA_g lab=REQ2}
C {lab_pin.sym} 3620 -30 0 1 {name=l_U7PA_s lab=VDDA}
C {lab_pin.sym} 3620 0 0 1 {name=l_U7PA_b lab=VDDA}
T {non-overlap: phase 1 waits for phase 2 to end} 3660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 150 0 0 {name=U7PB L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 180 0 1 {name=l_U7PB_d lab=PHI1}
C {lab_pin.sym} 3580 150 0 0 {name=l_U7PB_g lab=PHI2ED}
C {lab_pin.sym} 3620 120 0 1 {name=l_U7PB_s lab=U7_s}
C {lab_pin.sym} 3620 150 0 1 {name=l_U7PB_b lab=VDDA}
T {non-overlap: phase 1 waits for phase 2 to end} 3660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=U7NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 270 0 1 {name=l_U7NA_d lab=PHI1}
C {lab_pin.sym} 3580 300 0 0 {name=l_U7NA_g lab=REQ2}
C {lab_pin.sym} 3620 330 0 1 {name=l_U7NA_s lab=VSSA}
C {lab_pin.sym} 3620 300 0 1 {name=l_U7NA_b lab=VSSA}
T {non-overlap: phase 1 waits for phase 2 to end} 3660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 450 0 0 {name=U7NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 420 0 1 {name=l_U7NB_d lab=PHI1}
C {lab_pin.sym} 3580 450 0 0 {name=l_U7NB_g lab=PHI2ED}
C {lab_pin.sym} 3620 480 0 1 {name=l_U7NB_s lab=VSSA}
C {lab_pin.sym} 3620 450 0 1 {name=l_U7NB_b lab=VSSA}
T {non-overlap: phase 1 waits for phase 2 to end} 3660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 0 0 0 {name=U8PA L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 30 0 1 {name=l_U8PA_d lab=U8_s}
C {lab_pin.sym} 3980 0 0 0 {name=l_U8PA_g lab=REQ1}
C {lab_pin.sym} 4020 -30 0 1 {name=l_U8PA_s lab=VDDA}
C {lab_pin.sym} 4020 0 0 1 {name=l_U8PA_b lab=VDDA}
T {non-overlap: phase 2 waits for phase 1 to end} 4060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 150 0 0 {name=U8PB L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 180 0 1 {name=l_U8PB_d lab=PHI2E}
C {lab_pin.sym} 3980 150 0 0 {name=l_U8PB_g lab=PHI1D}
C {lab_pin.sym} 4020 120 0 1 {name=l_U8PB_s lab=U8_s}
C {lab_pin.sym} 4020 150 0 1 {name=l_U8PB_b lab=VDDA}
T {non-overlap: phase 2 waits for phase 1 to end} 4060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=U8NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 270 0 1 {name=l_U8NA_d lab=PHI2E}
C {lab_pin.sym} 3980 300 0 0 {name=l_U8NA_g lab=REQ1}
C {lab_pin.sym} 4020 330 0 1 {name=l_U8NA_s lab=VSSA}
C {lab_pin.sym} 4020 300 0 1 {name=l_U8NA_b lab=VSSA}
T {non-overlap: phase 2 waits for phase 1 to end} 4060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 450 0 0 {name=U8NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 420 0 1 {name=l_U8NB_d lab=PHI2E}
C {lab_pin.sym} 3980 450 0 0 {name=l_U8NB_g lab=PHI1D}
C {lab_pin.sym} 4020 480 0 1 {name=l_U8NB_s lab=VSSA}
C {lab_pin.sym} 4020 450 0 1 {name=l_U8NB_b lab=VSSA}
T {non-overlap: phase 2 waits for phase 1 to end} 4060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 700 0 0 {name=U3PA L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 730 0 1 {name=l_U3PA_d lab=U3_s}
C {lab_pin.sym} 380 700 0 0 {name=l_U3PA_g lab=REQ2}
C {lab_pin.sym} 420 670 0 1 {name=l_U3PA_s lab=VDDA}
C {lab_pin.sym} 420 700 0 1 {name=l_U3PA_b lab=VDDA}
T {strobe only once S2 is open, so kickback cannot reach the sense node} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 850 0 0 {name=U3PB L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 880 0 1 {name=l_U3PB_d lab=STROBEA}
C {lab_pin.sym} 380 850 0 0 {name=l_U3PB_g lab=PHI2E}
C {lab_pin.sym} 420 820 0 1 {name=l_U3PB_s lab=U3_s}
C {lab_pin.sym} 420 850 0 1 {name=l_U3PB_b lab=VDDA}
T {strobe only once S2 is open, so kickback cannot reach the sense node} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=U3NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 970 0 1 {name=l_U3NA_d lab=STROBEA}
C {lab_pin.sym} 380 1000 0 0 {name=l_U3NA_g lab=REQ2}
C {lab_pin.sym} 420 1030 0 1 {name=l_U3NA_s lab=VSSA}
C {lab_pin.sym} 420 1000 0 1 {name=l_U3NA_b lab=VSSA}
T {strobe only once S2 is open, so kickback cannot reach the sense node} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1150 0 0 {name=U3NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1120 0 1 {name=l_U3NB_d lab=STROBEA}
C {lab_pin.sym} 380 1150 0 0 {name=l_U3NB_g lab=PHI2E}
C {lab_pin.sym} 420 1180 0 1 {name=l_U3NB_s lab=VSSA}
C {lab_pin.sym} 420 1150 0 1 {name=l_U3NB_b lab=VSSA}
T {strobe only once S2 is open, so kickback cannot reach the sense node} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 700 0 0 {name=U17P L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 730 0 1 {name=l_U17P_d lab=STROBEB}
C {lab_pin.sym} 780 700 0 0 {name=l_U17P_g lab=STROBEA}
C {lab_pin.sym} 820 670 0 1 {name=l_U17P_s lab=VDDA}
C {lab_pin.sym} 820 700 0 1 {name=l_U17P_b lab=VDDA}
T {L=4 holds the strobe about 10 ns behind S2} 860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=U17N L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 820 0 1 {name=l_U17N_d lab=STROBEB}
C {lab_pin.sym} 780 850 0 0 {name=l_U17N_g lab=STROBEA}
C {lab_pin.sym} 820 880 0 1 {name=l_U17N_s lab=VSSA}
C {lab_pin.sym} 820 850 0 1 {name=l_U17N_b lab=VSSA}
T {L=4 holds the strobe about 10 ns behind S2} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 700 0 0 {name=U18PA L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 730 0 1 {name=l_U18PA_d lab=U18_s}
C {lab_pin.sym} 1180 700 0 0 {name=l_U18PA_g lab=STROBEB}
C {lab_pin.sym} 1220 670 0 1 {name=l_U18PA_s lab=VDDA}
C {lab_pin.sym} 1220 700 0 1 {name=l_U18PA_b lab=VDDA}
T {strobe low in power-down} 1260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 850 0 0 {name=U18PB L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 880 0 1 {name=l_U18PB_d lab=STROBE}
C {lab_pin.sym} 1180 850 0 0 {name=l_U18PB_g lab=PD}
C {lab_pin.sym} 1220 820 0 1 {name=l_U18PB_s lab=U18_s}
C {lab_pin.sym} 1220 850 0 1 {name=l_U18PB_b lab=VDDA}
T {strobe low in power-down} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=U18NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 970 0 1 {name=l_U18NA_d lab=STROBE}
C {lab_pin.sym} 1180 1000 0 0 {name=l_U18NA_g lab=STROBEB}
C {lab_pin.sym} 1220 1030 0 1 {name=l_U18NA_s lab=VSSA}
C {lab_pin.sym} 1220 1000 0 1 {name=l_U18NA_b lab=VSSA}
T {strobe low in power-down} 1260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1150 0 0 {name=U18NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1120 0 1 {name=l_U18NB_d lab=STROBE}
C {lab_pin.sym} 1180 1150 0 0 {name=l_U18NB_g lab=PD}
C {lab_pin.sym} 1220 1180 0 1 {name=l_U18NB_s lab=VSSA}
C {lab_pin.sym} 1220 1150 0 1 {name=l_U18NB_b lab=VSSA}
T {strobe low in power-down} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 700 0 0 {name=U9AP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 730 0 1 {name=l_U9AP_d lab=U9_m}
C {lab_pin.sym} 1580 700 0 0 {name=l_U9AP_g lab=PHI1}
C {lab_pin.sym} 1620 670 0 1 {name=l_U9AP_s lab=VDDA}
C {lab_pin.sym} 1620 700 0 1 {name=l_U9AP_b lab=VDDA}
T {slow stage, L=4 sets about 5 ns} 1660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 850 0 0 {name=U9AN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 820 0 1 {name=l_U9AN_d lab=U9_m}
C {lab_pin.sym} 1580 850 0 0 {name=l_U9AN_g lab=PHI1}
C {lab_pin.sym} 1620 880 0 1 {name=l_U9AN_s lab=VSSA}
C {lab_pin.sym} 1620 850 0 1 {name=l_U9AN_b lab=VSSA}
T {slow stage, L=4 sets about 5 ns} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=U9CA L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 670 0 1 {name=l_U9CA_d lab=VSSA}
C {lab_pin.sym} 1980 700 0 0 {name=l_U9CA_g lab=U9_m}
C {lab_pin.sym} 2020 730 0 1 {name=l_U9CA_s lab=VSSA}
C {lab_pin.sym} 2020 700 0 1 {name=l_U9CA_b lab=VSSA}
T {17 fF load for the slow edge} 2060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 700 0 0 {name=U9BP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 730 0 1 {name=l_U9BP_d lab=PHI1D}
C {lab_pin.sym} 2380 700 0 0 {name=l_U9BP_g lab=U9_m}
C {lab_pin.sym} 2420 670 0 1 {name=l_U9BP_s lab=VDDA}
C {lab_pin.sym} 2420 700 0 1 {name=l_U9BP_b lab=VDDA}
T {slow stage} 2460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 850 0 0 {name=U9BN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 820 0 1 {name=l_U9BN_d lab=PHI1D}
C {lab_pin.sym} 2380 850 0 0 {name=l_U9BN_g lab=U9_m}
C {lab_pin.sym} 2420 880 0 1 {name=l_U9BN_s lab=VSSA}
C {lab_pin.sym} 2420 850 0 1 {name=l_U9BN_b lab=VSSA}
T {slow stage} 2460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=U9CB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 670 0 1 {name=l_U9CB_d lab=VSSA}
C {lab_pin.sym} 2780 700 0 0 {name=l_U9CB_g lab=PHI1D}
C {lab_pin.sym} 2820 730 0 1 {name=l_U9CB_s lab=VSSA}
C {lab_pin.sym} 2820 700 0 1 {name=l_U9CB_b lab=VSSA}
T {17 fF load} 2860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 700 0 0 {name=U10AP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 730 0 1 {name=l_U10AP_d lab=U10_m}
C {lab_pin.sym} 3180 700 0 0 {name=l_U10AP_g lab=PHI2E}
C {lab_pin.sym} 3220 670 0 1 {name=l_U10AP_s lab=VDDA}
C {lab_pin.sym} 3220 700 0 1 {name=l_U10AP_b lab=VDDA}
T {slow stage, L=4 sets about 5 ns} 3260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 850 0 0 {name=U10AN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 820 0 1 {name=l_U10AN_d lab=U10_m}
C {lab_pin.sym} 3180 850 0 0 {name=l_U10AN_g lab=PHI2E}
C {lab_pin.sym} 3220 880 0 1 {name=l_U10AN_s lab=VSSA}
C {lab_pin.sym} 3220 850 0 1 {name=l_U10AN_b lab=VSSA}
T {slow stage, L=4 sets about 5 ns} 3260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=U10CA L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 670 0 1 {name=l_U10CA_d lab=VSSA}
C {lab_pin.sym} 3580 700 0 0 {name=l_U10CA_g lab=U10_m}
C {lab_pin.sym} 3620 730 0 1 {name=l_U10CA_s lab=VSSA}
C {lab_pin.sym} 3620 700 0 1 {name=l_U10CA_b lab=VSSA}
T {17 fF load for the slow edge} 3660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 700 0 0 {name=U10BP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 730 0 1 {name=l_U10BP_d lab=PHI2ED}
C {lab_pin.sym} 3980 700 0 0 {name=l_U10BP_g lab=U10_m}
C {lab_pin.sym} 4020 670 0 1 {name=l_U10BP_s lab=VDDA}
C {lab_pin.sym} 4020 700 0 1 {name=l_U10BP_b lab=VDDA}
T {slow stage} 4060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 850 0 0 {name=U10BN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 820 0 1 {name=l_U10BN_d lab=PHI2ED}
C {lab_pin.sym} 3980 850 0 0 {name=l_U10BN_g lab=U10_m}
C {lab_pin.sym} 4020 880 0 1 {name=l_U10BN_s lab=VSSA}
C {lab_pin.sym} 4020 850 0 1 {name=l_U10BN_b lab=VSSA}
T {slow stage} 4060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=U10CB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1370 0 1 {name=l_U10CB_d lab=VSSA}
C {lab_pin.sym} 380 1400 0 0 {name=l_U10CB_g lab=PHI2ED}
C {lab_pin.sym} 420 1430 0 1 {name=l_U10CB_s lab=VSSA}
C {lab_pin.sym} 420 1400 0 1 {name=l_U10CB_b lab=VSSA}
T {17 fF load} 460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 1400 0 0 {name=U11AP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1430 0 1 {name=l_U11AP_d lab=U11_m}
C {lab_pin.sym} 780 1400 0 0 {name=l_U11AP_g lab=PHI2ED}
C {lab_pin.sym} 820 1370 0 1 {name=l_U11AP_s lab=VDDA}
C {lab_pin.sym} 820 1400 0 1 {name=l_U11AP_b lab=VDDA}
T {slow stage, L=4 sets about 5 ns} 860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1550 0 0 {name=U11AN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1520 0 1 {name=l_U11AN_d lab=U11_m}
C {lab_pin.sym} 780 1550 0 0 {name=l_U11AN_g lab=PHI2ED}
C {lab_pin.sym} 820 1580 0 1 {name=l_U11AN_s lab=VSSA}
C {lab_pin.sym} 820 1550 0 1 {name=l_U11AN_b lab=VSSA}
T {slow stage, L=4 sets about 5 ns} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=U11CA L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1370 0 1 {name=l_U11CA_d lab=VSSA}
C {lab_pin.sym} 1180 1400 0 0 {name=l_U11CA_g lab=U11_m}
C {lab_pin.sym} 1220 1430 0 1 {name=l_U11CA_s lab=VSSA}
C {lab_pin.sym} 1220 1400 0 1 {name=l_U11CA_b lab=VSSA}
T {17 fF load for the slow edge} 1260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 1400 0 0 {name=U11BP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1430 0 1 {name=l_U11BP_d lab=PHI2}
C {lab_pin.sym} 1580 1400 0 0 {name=l_U11BP_g lab=U11_m}
C {lab_pin.sym} 1620 1370 0 1 {name=l_U11BP_s lab=VDDA}
C {lab_pin.sym} 1620 1400 0 1 {name=l_U11BP_b lab=VDDA}
T {slow stage} 1660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1550 0 0 {name=U11BN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1520 0 1 {name=l_U11BN_d lab=PHI2}
C {lab_pin.sym} 1580 1550 0 0 {name=l_U11BN_g lab=U11_m}
C {lab_pin.sym} 1620 1580 0 1 {name=l_U11BN_s lab=VSSA}
C {lab_pin.sym} 1620 1550 0 1 {name=l_U11BN_b lab=VSSA}
T {slow stage} 1660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=U11CB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1370 0 1 {name=l_U11CB_d lab=VSSA}
C {lab_pin.sym} 1980 1400 0 0 {name=l_U11CB_g lab=PHI2}
C {lab_pin.sym} 2020 1430 0 1 {name=l_U11CB_s lab=VSSA}
C {lab_pin.sym} 2020 1400 0 1 {name=l_U11CB_b lab=VSSA}
T {17 fF load} 2060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 1400 0 0 {name=U12PA L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1430 0 1 {name=l_U12PA_d lab=U12_s}
C {lab_pin.sym} 2380 1400 0 0 {name=l_U12PA_g lab=PHI2}
C {lab_pin.sym} 2420 1370 0 1 {name=l_U12PA_s lab=VDDA}
C {lab_pin.sym} 2420 1400 0 1 {name=l_U12PA_b lab=VDDA}
T {excitation phase, low in power-down} 2460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 1550 0 0 {name=U12PB L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1580 0 1 {name=l_U12PB_d lab=PHI1P}
C {lab_pin.sym} 2380 1550 0 0 {name=l_U12PB_g lab=PD}
C {lab_pin.sym} 2420 1520 0 1 {name=l_U12PB_s lab=U12_s}
C {lab_pin.sym} 2420 1550 0 1 {name=l_U12PB_b lab=VDDA}
T {excitation phase, low in power-down} 2460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1700 0 0 {name=U12NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1670 0 1 {name=l_U12NA_d lab=PHI1P}
C {lab_pin.sym} 2380 1700 0 0 {name=l_U12NA_g lab=PHI2}
C {lab_pin.sym} 2420 1730 0 1 {name=l_U12NA_s lab=VSSA}
C {lab_pin.sym} 2420 1700 0 1 {name=l_U12NA_b lab=VSSA}
T {excitation phase, low in power-down} 2460 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1850 0 0 {name=U12NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1820 0 1 {name=l_U12NB_d lab=PHI1P}
C {lab_pin.sym} 2380 1850 0 0 {name=l_U12NB_g lab=PD}
C {lab_pin.sym} 2420 1880 0 1 {name=l_U12NB_s lab=VSSA}
C {lab_pin.sym} 2420 1850 0 1 {name=l_U12NB_b lab=VSSA}
T {excitation phase, low in power-down} 2460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 1400 0 0 {name=U13PA L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1430 0 1 {name=l_U13PA_d lab=R1B}
C {lab_pin.sym} 2780 1400 0 0 {name=l_U13PA_g lab=RST1}
C {lab_pin.sym} 2820 1370 0 1 {name=l_U13PA_s lab=VDDA}
C {lab_pin.sym} 2820 1400 0 1 {name=l_U13PA_b lab=VDDA}
T {reset window of the first integrator} 2860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 1550 0 0 {name=U13PB L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1580 0 1 {name=l_U13PB_d lab=R1B}
C {lab_pin.sym} 2780 1550 0 0 {name=l_U13PB_g lab=PHI1}
C {lab_pin.sym} 2820 1520 0 1 {name=l_U13PB_s lab=VDDA}
C {lab_pin.sym} 2820 1550 0 1 {name=l_U13PB_b lab=VDDA}
T {reset window of the first integrator} 2860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1700 0 0 {name=U13NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1670 0 1 {name=l_U13NA_d lab=R1B}
C {lab_pin.sym} 2780 1700 0 0 {name=l_U13NA_g lab=RST1}
C {lab_pin.sym} 2820 1730 0 1 {name=l_U13NA_s lab=U13_s}
C {lab_pin.sym} 2820 1700 0 1 {name=l_U13NA_b lab=VSSA}
T {reset window of the first integrator} 2860 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1850 0 0 {name=U13NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1820 0 1 {name=l_U13NB_d lab=U13_s}
C {lab_pin.sym} 2780 1850 0 0 {name=l_U13NB_g lab=PHI1}
C {lab_pin.sym} 2820 1880 0 1 {name=l_U13NB_s lab=VSSA}
C {lab_pin.sym} 2820 1850 0 1 {name=l_U13NB_b lab=VSSA}
T {reset window of the first integrator} 2860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 1400 0 0 {name=U14P L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 1430 0 1 {name=l_U14P_d lab=R1}
C {lab_pin.sym} 3180 1400 0 0 {name=l_U14P_g lab=R1B}
C {lab_pin.sym} 3220 1370 0 1 {name=l_U14P_s lab=VDDA}
C {lab_pin.sym} 3220 1400 0 1 {name=l_U14P_b lab=VDDA}
T {reset polarity} 3260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1550 0 0 {name=U14N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 1520 0 1 {name=l_U14N_d lab=R1}
C {lab_pin.sym} 3180 1550 0 0 {name=l_U14N_g lab=R1B}
C {lab_pin.sym} 3220 1580 0 1 {name=l_U14N_s lab=VSSA}
C {lab_pin.sym} 3220 1550 0 1 {name=l_U14N_b lab=VSSA}
T {reset polarity} 3260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 1400 0 0 {name=U15PA L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1430 0 1 {name=l_U15PA_d lab=R2B}
C {lab_pin.sym} 3580 1400 0 0 {name=l_U15PA_g lab=RST2}
C {lab_pin.sym} 3620 1370 0 1 {name=l_U15PA_s lab=VDDA}
C {lab_pin.sym} 3620 1400 0 1 {name=l_U15PA_b lab=VDDA}
T {reset window of the second integrator} 3660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 1550 0 0 {name=U15PB L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1580 0 1 {name=l_U15PB_d lab=R2B}
C {lab_pin.sym} 3580 1550 0 0 {name=l_U15PB_g lab=PHI1}
C {lab_pin.sym} 3620 1520 0 1 {name=l_U15PB_s lab=VDDA}
C {lab_pin.sym} 3620 1550 0 1 {name=l_U15PB_b lab=VDDA}
T {reset window of the second integrator} 3660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1700 0 0 {name=U15NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1670 0 1 {name=l_U15NA_d lab=R2B}
C {lab_pin.sym} 3580 1700 0 0 {name=l_U15NA_g lab=RST2}
C {lab_pin.sym} 3620 1730 0 1 {name=l_U15NA_s lab=U15_s}
C {lab_pin.sym} 3620 1700 0 1 {name=l_U15NA_b lab=VSSA}
T {reset window of the second integrator} 3660 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1850 0 0 {name=U15NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1820 0 1 {name=l_U15NB_d lab=U15_s}
C {lab_pin.sym} 3580 1850 0 0 {name=l_U15NB_g lab=PHI1}
C {lab_pin.sym} 3620 1880 0 1 {name=l_U15NB_s lab=VSSA}
C {lab_pin.sym} 3620 1850 0 1 {name=l_U15NB_b lab=VSSA}
T {reset window of the second integrator} 3660 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 1400 0 0 {name=U16P L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 1430 0 1 {name=l_U16P_d lab=R2}
C {lab_pin.sym} 3980 1400 0 0 {name=l_U16P_g lab=R2B}
C {lab_pin.sym} 4020 1370 0 1 {name=l_U16P_s lab=VDDA}
C {lab_pin.sym} 4020 1400 0 1 {name=l_U16P_b lab=VDDA}
T {reset polarity} 4060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1550 0 0 {name=U16N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 1520 0 1 {name=l_U16N_d lab=R2}
C {lab_pin.sym} 3980 1550 0 0 {name=l_U16N_g lab=R2B}
C {lab_pin.sym} 4020 1580 0 1 {name=l_U16N_s lab=VSSA}
C {lab_pin.sym} 4020 1550 0 1 {name=l_U16N_b lab=VSSA}
T {reset polarity} 4060 1540 0 0 0.2 0.2 {}
