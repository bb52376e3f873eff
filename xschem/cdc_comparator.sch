v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with two input pairs} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} 0 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -410 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=INP1}
C {ipin.sym} 0 -350 0 0 {name=p4 lab=INN1}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=INP2}
C {ipin.sym} 0 -290 0 0 {name=p6 lab=INN2}
C {ipin.sym} 0 -260 0 0 {name=p7 lab=STROBE}
C {opin.sym} 0 -230 0 0 {name=p8 lab=COMP}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l_M1_d lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l_M1_g lab=STROBE}
C {lab_pin.sym} 220 30 0 1 {name=l_M1_s lab=VSSA}
C {lab_pin.sym} 220 0 0 1 {name=l_M1_b lab=VSSA}
T {tail switch, L=0.5 against power-down leakage} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=M2 L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 120 0 1 {name=l_M2_d lab=XL}
C {lab_pin.sym} 180 150 0 0 {name=l_M2_g lab=INP1}
C {lab_pin.sym} 220 180 0 1 {name=l_M2_s lab=TAIL}
C {lab_pin.sym} 220 150 0 1 {name=l_M2_b lab=VSSA}
T {v1 pair, weight 2. 8 um2 a device holds the offset near 5 mV sigma on 2 v1 + 3 v2 (2 um2 gave about 15 mV). Its larger kick is absorbed by the quantizer's loads and copies} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=M3 L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 120 0 1 {name=l_M3_d lab=XR}
C {lab_pin.sym} 580 150 0 0 {name=l_M3_g lab=INN1}
C {lab_pin.sym} 620 180 0 1 {name=l_M3_s lab=TAIL}
C {lab_pin.sym} 620 150 0 1 {name=l_M3_b lab=VSSA}
T {as M2} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M4 L=0.5 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l_M4_d lab=XL}
C {lab_pin.sym} 180 300 0 0 {name=l_M4_g lab=INP2}
C {lab_pin.sym} 220 330 0 1 {name=l_M4_s lab=TAIL}
C {lab_pin.sym} 220 300 0 1 {name=l_M4_b lab=VSSA}
T {v2 pair, weight 3 by width} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M5 L=0.5 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 1 {name=l_M5_d lab=XR}
C {lab_pin.sym} 580 300 0 0 {name=l_M5_g lab=INN2}
C {lab_pin.sym} 620 330 0 1 {name=l_M5_s lab=TAIL}
C {lab_pin.sym} 620 300 0 1 {name=l_M5_b lab=VSSA}
T {as M4} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M6 L=0.6 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 420 0 1 {name=l_M6_d lab=OUTL}
C {lab_pin.sym} 180 450 0 0 {name=l_M6_g lab=OUTR}
C {lab_pin.sym} 220 480 0 1 {name=l_M6_s lab=XL}
C {lab_pin.sym} 220 450 0 1 {name=l_M6_b lab=VSSA}
T {latch, 2.4 um2 a device. At minimum size its mismatch alone moved the offset by up to 20 mV} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M7 L=0.6 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 420 0 1 {name=l_M7_d lab=OUTR}
C {lab_pin.sym} 580 450 0 0 {name=l_M7_g lab=OUTL}
C {lab_pin.sym} 620 480 0 1 {name=l_M7_s lab=XR}
C {lab_pin.sym} 620 450 0 1 {name=l_M7_b lab=VSSA}
T {as M6} 660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M8 L=0.6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 630 0 1 {name=l_M8_d lab=OUTL}
C {lab_pin.sym} 180 600 0 0 {name=l_M8_g lab=OUTR}
C {lab_pin.sym} 220 570 0 1 {name=l_M8_s lab=VDDA}
C {lab_pin.sym} 220 600 0 1 {name=l_M8_b lab=VDDA}
T {latch pull-up} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M9 L=0.6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 630 0 1 {name=l_M9_d lab=OUTR}
C {lab_pin.sym} 580 600 0 0 {name=l_M9_g lab=OUTL}
C {lab_pin.sym} 620 570 0 1 {name=l_M9_s lab=VDDA}
C {lab_pin.sym} 620 600 0 1 {name=l_M9_b lab=VDDA}
T {as M8} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 780 0 1 {name=l_M10_d lab=OUTL}
C {lab_pin.sym} 180 750 0 0 {name=l_M10_g lab=STROBE}
C {lab_pin.sym} 220 720 0 1 {name=l_M10_s lab=VDDA}
C {lab_pin.sym} 220 750 0 1 {name=l_M10_b lab=VDDA}
T {reset switch} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 780 0 1 {name=l_M11_d lab=OUTR}
C {lab_pin.sym} 580 750 0 0 {name=l_M11_g lab=STROBE}
C {lab_pin.sym} 620 720 0 1 {name=l_M11_s lab=VDDA}
C {lab_pin.sym} 620 750 0 1 {name=l_M11_b lab=VDDA}
T {reset switch} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 930 0 1 {name=l_M12_d lab=XL}
C {lab_pin.sym} 180 900 0 0 {name=l_M12_g lab=STROBE}
C {lab_pin.sym} 220 870 0 1 {name=l_M12_s lab=VDDA}
C {lab_pin.sym} 220 900 0 1 {name=l_M12_b lab=VDDA}
T {resets XL so no memory is left} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 930 0 1 {name=l_M13_d lab=XR}
C {lab_pin.sym} 580 900 0 0 {name=l_M13_g lab=STROBE}
C {lab_pin.sym} 620 870 0 1 {name=l_M13_s lab=VDDA}
C {lab_pin.sym} 620 900 0 1 {name=l_M13_b lab=VDDA}
T {as M12} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 30 0 1 {name=l_M14_d lab=OUTLB}
C {lab_pin.sym} 980 0 0 0 {name=l_M14_g lab=OUTL}
C {lab_pin.sym} 1020 -30 0 1 {name=l_M14_s lab=VDDA}
C {lab_pin.sym} 1020 0 0 1 {name=l_M14_b lab=VDDA}
T {buffer, so the latch state cannot load OUTL} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 120 0 1 {name=l_M15_d lab=OUTLB}
C {lab_pin.sym} 980 150 0 0 {name=l_M15_g lab=OUTL}
C {lab_pin.sym} 1020 180 0 1 {name=l_M15_s lab=VSSA}
C {lab_pin.sym} 1020 150 0 1 {name=l_M15_b lab=VSSA}
T {as M14} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 30 0 1 {name=l_M16_d lab=OUTRB}
C {lab_pin.sym} 1380 0 0 0 {name=l_M16_g lab=OUTR}
C {lab_pin.sym} 1420 -30 0 1 {name=l_M16_s lab=VDDA}
C {lab_pin.sym} 1420 0 0 1 {name=l_M16_b lab=VDDA}
T {as M14} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 120 0 1 {name=l_M17_d lab=OUTRB}
C {lab_pin.sym} 1380 150 0 0 {name=l_M17_g lab=OUTR}
C {lab_pin.sym} 1420 180 0 1 {name=l_M17_s lab=VSSA}
C {lab_pin.sym} 1420 150 0 1 {name=l_M17_b lab=VSSA}
T {as M14} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 300 0 0 {name=M18 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 330 0 1 {name=l_M18_d lab=NORL}
C {lab_pin.sym} 980 300 0 0 {name=l_M18_g lab=OUTRB}
C {lab_pin.sym} 1020 270 0 1 {name=l_M18_s lab=VDDA}
C {lab_pin.sym} 1020 300 0 1 {name=l_M18_b lab=VDDA}
T {SR latch NOR, HVT against leakage} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 450 0 0 {name=M19 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 480 0 1 {name=l_M19_d lab=COMP}
C {lab_pin.sym} 980 450 0 0 {name=l_M19_g lab=COMPB}
C {lab_pin.sym} 1020 420 0 1 {name=l_M19_s lab=NORL}
C {lab_pin.sym} 1020 450 0 1 {name=l_M19_b lab=VDDA}
T {as M18} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=l_M20_d lab=COMP}
C {lab_pin.sym} 980 600 0 0 {name=l_M20_g lab=OUTRB}
C {lab_pin.sym} 1020 630 0 1 {name=l_M20_s lab=VSSA}
C {lab_pin.sym} 1020 600 0 1 {name=l_M20_b lab=VSSA}
T {SR latch NOR} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 720 0 1 {name=l_M21_d lab=COMP}
C {lab_pin.sym} 980 750 0 0 {name=l_M21_g lab=COMPB}
C {lab_pin.sym} 1020 780 0 1 {name=l_M21_s lab=VSSA}
C {lab_pin.sym} 1020 750 0 1 {name=l_M21_b lab=VSSA}
T {as M20} 1060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 300 0 0 {name=M22 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 330 0 1 {name=l_M22_d lab=NORR}
C {lab_pin.sym} 1380 300 0 0 {name=l_M22_g lab=OUTLB}
C {lab_pin.sym} 1420 270 0 1 {name=l_M22_s lab=VDDA}
C {lab_pin.sym} 1420 300 0 1 {name=l_M22_b lab=VDDA}
T {as M18} 1460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 450 0 0 {name=M23 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 480 0 1 {name=l_M23_d lab=COMPB}
C {lab_pin.sym} 1380 450 0 0 {name=l_M23_g lab=COMP}
C {lab_pin.sym} 1420 420 0 1 {name=l_M23_s lab=NORR}
C {lab_pin.sym} 1420 450 0 1 {name=l_M23_b lab=VDDA}
T {as M18} 1460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 570 0 1 {name=l_M24_d lab=COMPB}
C {lab_pin.sym} 1380 600 0 0 {name=l_M24_g lab=OUTLB}
C {lab_pin.sym} 1420 630 0 1 {name=l_M24_s lab=VSSA}
C {lab_pin.sym} 1420 600 0 1 {name=l_M24_b lab=VSSA}
T {as M20} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 720 0 1 {name=l_M25_d lab=COMPB}
C {lab_pin.sym} 1380 750 0 0 {name=l_M25_g lab=COMP}
C {lab_pin.sym} 1420 780 0 1 {name=l_M25_s lab=VSSA}
C {lab_pin.sym} 1420 750 0 1 {name=l_M25_b lab=VSSA}
T {as M20} 1460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l_C1_t lab=OUTL}
C {lab_pin.sym} 1800 30 0 0 {name=l_C1_b lab=VSSA}
T {100 fF slows the latch to about 1 ns, so the transient solver follows each decision. With its own 5 fF the latch jumped to either state within one time step.} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 150 0 0 {name=C2 model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 120 0 0 {name=l_C2_t lab=OUTR}
C {lab_pin.sym} 1800 180 0 0 {name=l_C2_b lab=VSSA}
T {as C1} 1860 140 0 0 0.2 0.2 {}
