v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA, PMOS input at VSSA, subthreshold} 0 -1100 0 0 0.5 0.5 {}
C {iopin.sym} 0 -1000 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -970 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 0 -940 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -910 0 0 {name=p4 lab=INN}
C {opin.sym} 0 -880 0 0 {name=p5 lab=OUT}
C {iopin.sym} 0 -850 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} 0 -820 0 0 {name=p7 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1100 0 0 {name=M0A L=8 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -1070 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 420 -1130 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 380 -1100 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 420 -1100 0 1 {name=l4 lab=VDDA}
T {L=8 mirror unit, 15 nA in OTA1, diode of 2 units takes IBIAS. Units are multiples of one W=1 device, so each mirror ratio is its unit count, and one instance with mult simulates 20 units as fast as one} 490 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=M5A L=8 W=1 nf=1 mult=7 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -770 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 420 -830 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 380 -800 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 420 -800 0 1 {name=l12 lab=VDDA}
T {tail, 7 units: 52.5 nA per input side, for noise} 490 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M7A L=8 W=1 nf=1 mult=20 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -70 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 420 -130 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 380 -100 0 0 {name=l39 lab=IBIAS}
C {lab_pin.sym} 420 -100 0 1 {name=l40 lab=VDDA}
T {second-stage source, 20 units: 300 nA, so the first integrator sources a 1.4 pC packet well within phase 2. Units, not wider devices: at L=8 the kit's W=2 PMOS carries no more subthreshold current than W=1} 490 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=M1 L=2.5 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -870 0 1 {name=l77 lab=D1}
C {lab_pin.sym} 1120 -930 0 1 {name=l78 lab=TAIL}
C {lab_pin.sym} 1080 -900 0 0 {name=l79 lab=INN}
C {lab_pin.sym} 1120 -900 0 1 {name=l80 lab=VDDA}
T {50 um2 for flicker, W/L=8 keeps it in weak inversion, n-well on VDDA lifts TAIL} 1190 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -780 0 0 {name=M2 L=2.5 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -750 0 1 {name=l81 lab=X}
C {lab_pin.sym} 1120 -810 0 1 {name=l82 lab=TAIL}
C {lab_pin.sym} 1080 -780 0 0 {name=l83 lab=INP}
C {lab_pin.sym} 1120 -780 0 1 {name=l84 lab=VDDA}
T {matched to M1, own instance} 1190 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -620 0 0 {name=M3A L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -650 0 1 {name=l85 lab=D1}
C {lab_pin.sym} 1120 -590 0 1 {name=l86 lab=D1B}
C {lab_pin.sym} 1080 -620 0 0 {name=l87 lab=D1}
C {lab_pin.sym} 1120 -620 0 1 {name=l88 lab=VSSA}
T {four in series (L=80 in all): strong inversion, low noise, gate at 0.78 V} 1190 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -520 0 0 {name=M3B L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -550 0 1 {name=l89 lab=D1B}
C {lab_pin.sym} 1120 -490 0 1 {name=l90 lab=D1C}
C {lab_pin.sym} 1080 -520 0 0 {name=l91 lab=D1}
C {lab_pin.sym} 1120 -520 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -420 0 0 {name=M3C L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -450 0 1 {name=l93 lab=D1C}
C {lab_pin.sym} 1120 -390 0 1 {name=l94 lab=D1D}
C {lab_pin.sym} 1080 -420 0 0 {name=l95 lab=D1}
C {lab_pin.sym} 1120 -420 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -320 0 0 {name=M3D L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -350 0 1 {name=l97 lab=D1D}
C {lab_pin.sym} 1120 -290 0 1 {name=l98 lab=VSSA}
C {lab_pin.sym} 1080 -320 0 0 {name=l99 lab=D1}
C {lab_pin.sym} 1120 -320 0 1 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -220 0 0 {name=M4A L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -250 0 1 {name=l101 lab=X}
C {lab_pin.sym} 1120 -190 0 1 {name=l102 lab=XB}
C {lab_pin.sym} 1080 -220 0 0 {name=l103 lab=D1}
C {lab_pin.sym} 1120 -220 0 1 {name=l104 lab=VSSA}
T {mirror of the M3 stack, own instances} 1190 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -120 0 0 {name=M4B L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -150 0 1 {name=l105 lab=XB}
C {lab_pin.sym} 1120 -90 0 1 {name=l106 lab=XC}
C {lab_pin.sym} 1080 -120 0 0 {name=l107 lab=D1}
C {lab_pin.sym} 1120 -120 0 1 {name=l108 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -20 0 0 {name=M4C L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -50 0 1 {name=l109 lab=XC}
C {lab_pin.sym} 1120 10 0 1 {name=l110 lab=XD}
C {lab_pin.sym} 1080 -20 0 0 {name=l111 lab=D1}
C {lab_pin.sym} 1120 -20 0 1 {name=l112 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 80 0 0 {name=M4D L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 50 0 1 {name=l113 lab=XD}
C {lab_pin.sym} 1120 110 0 1 {name=l114 lab=VSSA}
C {lab_pin.sym} 1080 80 0 0 {name=l115 lab=D1}
C {lab_pin.sym} 1120 80 0 1 {name=l116 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -900 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -930 0 1 {name=l117 lab=OUT}
C {lab_pin.sym} 1920 -870 0 1 {name=l118 lab=VSSA}
C {lab_pin.sym} 1880 -900 0 0 {name=l119 lab=X}
C {lab_pin.sym} 1920 -900 0 1 {name=l120 lab=VSSA}
T {weak inversion for gm, standard Vt puts X near D1 to hold the offset low} 1990 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -780 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -810 0 1 {name=l121 lab=X}
C {lab_pin.sym} 1900 -750 0 1 {name=l122 lab=Z1}
C {lab_pin.sym} 1880 -780 0 0 {name=l123 lab=VSSA}
T {Rz 3.3 Mohm in 6 segments: LHP zero near p2} 1990 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -700 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -730 0 1 {name=l124 lab=Z1}
C {lab_pin.sym} 1900 -670 0 1 {name=l125 lab=Z2}
C {lab_pin.sym} 1880 -700 0 0 {name=l126 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1900 -620 0 0 {name=R3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -650 0 1 {name=l127 lab=Z2}
C {lab_pin.sym} 1900 -590 0 1 {name=l128 lab=Z3}
C {lab_pin.sym} 1880 -620 0 0 {name=l129 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1900 -540 0 0 {name=R4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -570 0 1 {name=l130 lab=Z3}
C {lab_pin.sym} 1900 -510 0 1 {name=l131 lab=Z4}
C {lab_pin.sym} 1880 -540 0 0 {name=l132 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1900 -460 0 0 {name=R5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -490 0 1 {name=l133 lab=Z4}
C {lab_pin.sym} 1900 -430 0 1 {name=l134 lab=Z5}
C {lab_pin.sym} 1880 -460 0 0 {name=l135 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1900 -380 0 0 {name=R6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -410 0 1 {name=l136 lab=Z5}
C {lab_pin.sym} 1900 -350 0 1 {name=l137 lab=CM}
C {lab_pin.sym} 1880 -380 0 0 {name=l138 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -260 0 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -290 0 1 {name=l139 lab=CM}
C {lab_pin.sym} 1900 -230 0 1 {name=l140 lab=OUT}
T {Cc 0.6 pF, bottom plate on OUT} 1990 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 -900 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -870 0 1 {name=l141 lab=PDB}
C {lab_pin.sym} 2620 -930 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 2580 -900 0 0 {name=l143 lab=PD}
C {lab_pin.sym} 2620 -900 0 1 {name=l144 lab=VDDA}
T {PD inverter, HVT and L=1 for leakage} 2690 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -800 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -830 0 1 {name=l145 lab=PDB}
C {lab_pin.sym} 2620 -770 0 1 {name=l146 lab=VSSA}
C {lab_pin.sym} 2580 -800 0 0 {name=l147 lab=PD}
C {lab_pin.sym} 2620 -800 0 1 {name=l148 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 -680 0 0 {name=M10 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -650 0 1 {name=l149 lab=IBIAS}
C {lab_pin.sym} 2620 -710 0 1 {name=l150 lab=VDDA}
C {lab_pin.sym} 2580 -680 0 0 {name=l151 lab=PDB}
C {lab_pin.sym} 2620 -680 0 1 {name=l152 lab=VDDA}
T {pulls the mirror gates to VDDA in power-down} 2690 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -560 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -590 0 1 {name=l153 lab=X}
C {lab_pin.sym} 2620 -530 0 1 {name=l154 lab=VSSA}
C {lab_pin.sym} 2580 -560 0 0 {name=l155 lab=PD}
C {lab_pin.sym} 2620 -560 0 1 {name=l156 lab=VSSA}
T {holds M6 off} 2690 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -440 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -470 0 1 {name=l157 lab=OUT}
C {lab_pin.sym} 2620 -410 0 1 {name=l158 lab=VSSA}
C {lab_pin.sym} 2580 -440 0 0 {name=l159 lab=PD}
C {lab_pin.sym} 2620 -440 0 1 {name=l160 lab=VSSA}
T {parks OUT at VSSA} 2690 -450 0 0 0.2 0.2 {}
