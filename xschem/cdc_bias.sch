v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: subthreshold beta multiplier, VMID buffer} 0 -1400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -1300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -1270 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 0 -1240 0 0 {name=p3 lab=PD}
C {iopin.sym} 0 -1210 0 0 {name=p4 lab=IBIAS1}
C {iopin.sym} 0 -1180 0 0 {name=p5 lab=IBIAS2}
C {opin.sym} 0 -1150 0 0 {name=p6 lab=VMID}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -1200 0 0 {name=MI1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -1170 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} 280 -1200 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 320 -1230 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 320 -1200 0 1 {name=l4 lab=VDDA}
T {HVT, L=1: off leakage in power-down} 390 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1040 0 0 {name=MI2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -1070 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 280 -1040 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 320 -1010 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 320 -1040 0 1 {name=l8 lab=VSSA}
T {L=1: off leakage in operation} 390 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -880 0 0 {name=MSPB L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -850 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 280 -880 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 320 -910 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 320 -880 0 1 {name=l12 lab=VDDA}
T {turns the PMOS mirrors off, HVT} 390 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -720 0 0 {name=MSNB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -750 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 280 -720 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 320 -690 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 320 -720 0 1 {name=l16 lab=VSSA}
T {turns the NMOS mirrors off} 390 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=MSGN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -590 0 1 {name=l17 lab=gn}
C {lab_pin.sym} 280 -560 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 320 -530 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 320 -560 0 1 {name=l20 lab=VSSA}
T {turns the VMID source followers off} 390 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MSVM L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -430 0 1 {name=l21 lab=VMID}
C {lab_pin.sym} 280 -400 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 320 -370 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 320 -400 0 1 {name=l24 lab=VSSA}
T {holds VMID at VSSA} 390 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -240 0 0 {name=MPRE L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -210 0 1 {name=l25 lab=st}
C {lab_pin.sym} 280 -240 0 0 {name=l26 lab=pdb}
C {lab_pin.sym} 320 -270 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 320 -240 0 1 {name=l28 lab=VDDA}
T {precharges st while PD is high} 390 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=MST L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -110 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 280 -80 0 0 {name=l30 lab=st}
C {lab_pin.sym} 320 -50 0 1 {name=l31 lab=se}
C {lab_pin.sym} 320 -80 0 1 {name=l32 lab=VSSA}
T {pulls pb down at release} 390 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MEN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 50 0 1 {name=l33 lab=se}
C {lab_pin.sym} 280 80 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 320 110 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 320 80 0 1 {name=l36 lab=VSSA}
T {opens the start-up path in power-down} 390 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=MDIS L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 210 0 1 {name=l37 lab=st}
C {lab_pin.sym} 280 240 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 320 270 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 320 240 0 1 {name=l40 lab=VSSA}
T {clears st once nb is up, ending the kicks, no static current} 390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CST model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 300 430 0 1 {name=l42 lab=st}
T {54 fF: kicks st when VDDA ramps with PD low} 390 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=MKB1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 530 0 1 {name=l200 lab=IBIAS1}
C {lab_pin.sym} 280 560 0 0 {name=l201 lab=st}
C {lab_pin.sym} 320 590 0 1 {name=l202 lab=ke}
C {lab_pin.sym} 320 560 0 1 {name=l203 lab=VSSA}
T {pulls the first OTA's mirror gates off VDDA at release} 390 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=MKB2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 690 0 1 {name=l204 lab=IBIAS2}
C {lab_pin.sym} 280 720 0 0 {name=l205 lab=st}
C {lab_pin.sym} 320 750 0 1 {name=l206 lab=ke}
C {lab_pin.sym} 320 720 0 1 {name=l207 lab=VSSA}
T {same for the second OTA: its 10 nA alone took 69 us at ss_cold} 390 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MKEN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 850 0 1 {name=l208 lab=ke}
C {lab_pin.sym} 280 880 0 0 {name=l209 lab=pdb}
C {lab_pin.sym} 320 910 0 1 {name=l210 lab=VSSA}
C {lab_pin.sym} 320 880 0 1 {name=l211 lab=VSSA}
T {opens both kicks in power-down, where st is held high} 390 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1200 0 0 {name=MPB L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -1170 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 700 -1200 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 740 -1230 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 740 -1200 0 1 {name=l46 lab=VDDA}
T {L=8 for mirror match and low DIBL, 6.2 nA} 810 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1040 0 0 {name=MPA L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -1010 0 1 {name=l47 lab=nb}
C {lab_pin.sym} 700 -1040 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 740 -1070 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 740 -1040 0 1 {name=l50 lab=VDDA}
T {L=8 for mirror match and low DIBL, 6.2 nA} 810 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -880 0 0 {name=MN1 L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -910 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 700 -880 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 740 -850 0 1 {name=l53 lab=VSSA}
C {lab_pin.sym} 740 -880 0 1 {name=l54 lab=VSSA}
T {unit of K=4, subthreshold at 6.2 nA} 810 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -720 0 0 {name=MN2A L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -750 0 1 {name=l55 lab=pb}
C {lab_pin.sym} 700 -720 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 740 -690 0 1 {name=l57 lab=rs}
C {lab_pin.sym} 740 -720 0 1 {name=l58 lab=VSSA}
T {one of four copies of MN1, K=4} 810 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -560 0 0 {name=MN2B L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -590 0 1 {name=l59 lab=pb}
C {lab_pin.sym} 700 -560 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 740 -530 0 1 {name=l61 lab=rs}
C {lab_pin.sym} 740 -560 0 1 {name=l62 lab=VSSA}
T {one of four copies of MN1, K=4} 810 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MN2C L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -430 0 1 {name=l63 lab=pb}
C {lab_pin.sym} 700 -400 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 740 -370 0 1 {name=l65 lab=rs}
C {lab_pin.sym} 740 -400 0 1 {name=l66 lab=VSSA}
T {one of four copies of MN1, K=4} 810 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -240 0 0 {name=MN2D L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -270 0 1 {name=l67 lab=pb}
C {lab_pin.sym} 700 -240 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 740 -210 0 1 {name=l69 lab=rs}
C {lab_pin.sym} 740 -240 0 1 {name=l70 lab=VSSA}
T {one of four copies of MN1, K=4} 810 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -80 0 0 {name=R1 W=0.35 L=1985 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -110 0 1 {name=l71 lab=rs}
C {lab_pin.sym} 720 -50 0 1 {name=l72 lab=r1}
C {lab_pin.sym} 700 -80 0 0 {name=l73 lab=VSSA}
T {four units: n Ut ln4 / 6.2 nA, L trimmed so IB1 and IB2 keep their values} 810 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 80 0 0 {name=R2 W=0.35 L=1985 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 50 0 1 {name=l74 lab=r1}
C {lab_pin.sym} 720 110 0 1 {name=l75 lab=r2}
C {lab_pin.sym} 700 80 0 0 {name=l76 lab=VSSA}
T {four units: n Ut ln4 / 6.2 nA, L trimmed so IB1 and IB2 keep their values} 810 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 240 0 0 {name=R3 W=0.35 L=1985 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 210 0 1 {name=l77 lab=r2}
C {lab_pin.sym} 720 270 0 1 {name=l78 lab=r3}
C {lab_pin.sym} 700 240 0 0 {name=l79 lab=VSSA}
T {four units: n Ut ln4 / 6.2 nA, L trimmed so IB1 and IB2 keep their values} 810 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=R4 W=0.35 L=1985 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 1 {name=l80 lab=r3}
C {lab_pin.sym} 720 430 0 1 {name=l81 lab=VSSA}
C {lab_pin.sym} 700 400 0 0 {name=l82 lab=VSSA}
T {four units: n Ut ln4 / 6.2 nA, L trimmed so IB1 and IB2 keep their values} 810 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -1200 0 0 {name=MO1 L=4 W=3 nf=3 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -1230 0 1 {name=l83 lab=IBIAS1}
C {lab_pin.sym} 1120 -1200 0 0 {name=l84 lab=nb}
C {lab_pin.sym} 1160 -1170 0 1 {name=l85 lab=VSSA}
C {lab_pin.sym} 1160 -1200 0 1 {name=l86 lab=VSSA}
T {4.5x MN1 as m=3 of the old nf=3 unit, so the mirror error over corners stays, 28 nA} 1230 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -1040 0 0 {name=MO2 L=4 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -1070 0 1 {name=l87 lab=IBIAS2}
C {lab_pin.sym} 1120 -1040 0 0 {name=l88 lab=nb}
C {lab_pin.sym} 1160 -1010 0 1 {name=l89 lab=VSSA}
C {lab_pin.sym} 1160 -1040 0 1 {name=l90 lab=VSSA}
T {1.5x MN1 as m=3 of the old nf=1 unit, 9.4 nA} 1230 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -880 0 0 {name=MPT1 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -850 0 1 {name=l91 lab=gn}
C {lab_pin.sym} 1120 -880 0 0 {name=l92 lab=pb}
C {lab_pin.sym} 1160 -910 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 1160 -880 0 1 {name=l94 lab=VDDA}
T {6.2 nA into the VMID stack} 1230 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -720 0 0 {name=MPT2 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -690 0 1 {name=l95 lab=gn}
C {lab_pin.sym} 1120 -720 0 0 {name=l96 lab=pb}
C {lab_pin.sym} 1160 -750 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1160 -720 0 1 {name=l98 lab=VDDA}
T {6.2 nA into the VMID stack} 1230 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -560 0 0 {name=MNR L=2 W=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -590 0 1 {name=l99 lab=gn}
C {lab_pin.sym} 1120 -560 0 0 {name=l100 lab=gn}
C {lab_pin.sym} 1160 -530 0 1 {name=l101 lab=x}
C {lab_pin.sym} 1160 -560 0 1 {name=l102 lab=VSSA}
T {replica of MNO, 12 nA, LVT for headroom at 1.62 V, L=2 like MNO} 1230 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -400 0 0 {name=MPR L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -370 0 1 {name=l103 lab=gp}
C {lab_pin.sym} 1120 -400 0 0 {name=l104 lab=gp}
C {lab_pin.sym} 1160 -430 0 1 {name=l105 lab=x}
C {lab_pin.sym} 1160 -400 0 1 {name=l106 lab=VDDA}
T {replica of MPO, 3 nA, LVT keeps gp above VSSA, well on VDDA like MPO} 1230 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -240 0 0 {name=MNS L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -270 0 1 {name=l107 lab=gp}
C {lab_pin.sym} 1120 -240 0 0 {name=l108 lab=nb}
C {lab_pin.sym} 1160 -210 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 1160 -240 0 1 {name=l110 lab=VSSA}
T {3 nA sink, leaves 9 nA in MND} 1230 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -80 0 0 {name=MND L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -110 0 1 {name=l111 lab=x}
C {lab_pin.sym} 1120 -80 0 0 {name=l112 lab=x}
C {lab_pin.sym} 1160 -50 0 1 {name=l113 lab=xr}
C {lab_pin.sym} 1160 -80 0 1 {name=l114 lab=VSSA}
T {L=16 at 9 nA: VGS near 0.6 V, falls with temperature} 1230 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 80 0 0 {name=RM1 W=0.35 L=3100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 50 0 1 {name=l115 lab=xr}
C {lab_pin.sym} 1140 110 0 1 {name=l116 lab=xr1}
C {lab_pin.sym} 1120 80 0 0 {name=l117 lab=VSSA}
T {PTAT part of VMID, 0.1 V at 9 nA} 1230 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 240 0 0 {name=RM2 W=0.35 L=3100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 210 0 1 {name=l118 lab=xr1}
C {lab_pin.sym} 1140 270 0 1 {name=l119 lab=xr2}
C {lab_pin.sym} 1120 240 0 0 {name=l120 lab=VSSA}
T {PTAT part of VMID, 0.1 V at 9 nA} 1230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 400 0 0 {name=RM3 W=0.35 L=3100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 370 0 1 {name=l121 lab=xr2}
C {lab_pin.sym} 1140 430 0 1 {name=l122 lab=xr3}
C {lab_pin.sym} 1120 400 0 0 {name=l123 lab=VSSA}
T {PTAT part of VMID, 0.1 V at 9 nA} 1230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 560 0 0 {name=RM4 W=0.35 L=3100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 530 0 1 {name=l124 lab=xr3}
C {lab_pin.sym} 1140 590 0 1 {name=l125 lab=VSSA}
C {lab_pin.sym} 1120 560 0 0 {name=l126 lab=VSSA}
T {PTAT part of VMID, 0.1 V at 9 nA} 1230 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -1200 0 0 {name=MNO L=2 W=13 nf=13 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -1230 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 1540 -1200 0 0 {name=l128 lab=gn}
C {lab_pin.sym} 1580 -1170 0 1 {name=l129 lab=VMID}
C {lab_pin.sym} 1580 -1200 0 1 {name=l130 lab=VSSA}
T {3.25x MNR, about 54 nA: pull-up, sized for the 15 us kick row at ss_cold. L=2 settles faster than 1, 3 and 4} 1650 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -1040 0 0 {name=MPO L=0.35 W=11 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -1010 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 1540 -1040 0 0 {name=l132 lab=gp}
C {lab_pin.sym} 1580 -1070 0 1 {name=l133 lab=VMID}
C {lab_pin.sym} 1580 -1040 0 1 {name=l134 lab=VDDA}
T {11x MPR: pull-down, well on VDDA so VMID drives it through its source, L=0.35 settles faster} 1650 -1050 0 0 0.2 0.2 {}
