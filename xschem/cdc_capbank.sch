v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor bank: 16 units, 7-unit baseline, spare} 0 -720 0 0 0.4 0.4 {}
T {Every unit is its own 14.35 x 14.35 um instance, 0.42 pF, so each draws its own mismatch} 0 -680 0 0 0.25 0.25 {}
T {Top plates join on TOP, the sense node, which sits at VSSA potential in both phases} 0 -650 0 0 0.25 0.25 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=TOP}
C {ipin.sym} 0 -570 0 0 {name=p2 lab=B0}
C {ipin.sym} 0 -540 0 0 {name=p3 lab=B1}
C {ipin.sym} 0 -510 0 0 {name=p4 lab=B2}
C {ipin.sym} 0 -480 0 0 {name=p5 lab=B3}
C {ipin.sym} 0 -450 0 0 {name=p6 lab=B4}
C {ipin.sym} 0 -420 0 0 {name=p7 lab=B5}
C {ipin.sym} 0 -390 0 0 {name=p8 lab=B6}
C {ipin.sym} 0 -360 0 0 {name=p9 lab=B7}
C {ipin.sym} 0 -330 0 0 {name=p10 lab=B8}
C {ipin.sym} 0 -300 0 0 {name=p11 lab=B9}
C {ipin.sym} 0 -270 0 0 {name=p12 lab=B10}
C {ipin.sym} 0 -240 0 0 {name=p13 lab=B11}
C {ipin.sym} 0 -210 0 0 {name=p14 lab=B12}
C {ipin.sym} 0 -180 0 0 {name=p15 lab=B13}
C {ipin.sym} 0 -150 0 0 {name=p16 lab=B14}
C {ipin.sym} 0 -120 0 0 {name=p17 lab=B15}
C {ipin.sym} 0 -90 0 0 {name=p18 lab=BOFF}
C {iopin.sym} 0 -60 0 0 {name=p19 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CU0 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=lt0 lab=TOP}
C {lab_pin.sym} 200 130 0 0 {name=lb0 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 100 0 0 {name=CU1 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=lt1 lab=TOP}
C {lab_pin.sym} 320 130 0 0 {name=lb1 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 100 0 0 {name=CU2 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=lt2 lab=TOP}
C {lab_pin.sym} 440 130 0 0 {name=lb2 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 100 0 0 {name=CU3 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 70 0 0 {name=lt3 lab=TOP}
C {lab_pin.sym} 560 130 0 0 {name=lb3 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 100 0 0 {name=CU4 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 70 0 0 {name=lt4 lab=TOP}
C {lab_pin.sym} 680 130 0 0 {name=lb4 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CU5 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=lt5 lab=TOP}
C {lab_pin.sym} 800 130 0 0 {name=lb5 lab=B5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 100 0 0 {name=CU6 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=lt6 lab=TOP}
C {lab_pin.sym} 920 130 0 0 {name=lb6 lab=B6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 100 0 0 {name=CU7 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 0 {name=lt7 lab=TOP}
C {lab_pin.sym} 1040 130 0 0 {name=lb7 lab=B7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 100 0 0 {name=CU8 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=lt8 lab=TOP}
C {lab_pin.sym} 1160 130 0 0 {name=lb8 lab=B8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 100 0 0 {name=CU9 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=lt9 lab=TOP}
C {lab_pin.sym} 1280 130 0 0 {name=lb9 lab=B9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=CU10 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=lt10 lab=TOP}
C {lab_pin.sym} 1400 130 0 0 {name=lb10 lab=B10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 100 0 0 {name=CU11 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=lt11 lab=TOP}
C {lab_pin.sym} 1520 130 0 0 {name=lb11 lab=B11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 100 0 0 {name=CU12 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 70 0 0 {name=lt12 lab=TOP}
C {lab_pin.sym} 1640 130 0 0 {name=lb12 lab=B12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 100 0 0 {name=CU13 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 70 0 0 {name=lt13 lab=TOP}
C {lab_pin.sym} 1760 130 0 0 {name=lb13 lab=B13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 100 0 0 {name=CU14 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 70 0 0 {name=lt14 lab=TOP}
C {lab_pin.sym} 1880 130 0 0 {name=lb14 lab=B14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=CU15 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 0 {name=lt15 lab=TOP}
C {lab_pin.sym} 2000 130 0 0 {name=lb15 lab=B15}
T {unit Cu: 16 of them span 4 to 8 pF at both MIM corners} 200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CB0 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=ltb0 lab=TOP}
C {lab_pin.sym} 200 330 0 0 {name=lbb0 lab=BOFF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 300 0 0 {name=CB1 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=ltb1 lab=TOP}
C {lab_pin.sym} 320 330 0 0 {name=lbb1 lab=BOFF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 300 0 0 {name=CB2 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=ltb2 lab=TOP}
C {lab_pin.sym} 440 330 0 0 {name=lbb2 lab=BOFF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 300 0 0 {name=CB3 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=ltb3 lab=TOP}
C {lab_pin.sym} 560 330 0 0 {name=lbb3 lab=BOFF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 300 0 0 {name=CB4 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=ltb4 lab=TOP}
C {lab_pin.sym} 680 330 0 0 {name=lbb4 lab=BOFF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CB5 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=ltb5 lab=TOP}
C {lab_pin.sym} 800 330 0 0 {name=lbb5 lab=BOFF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 300 0 0 {name=CB6 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=ltb6 lab=TOP}
C {lab_pin.sym} 920 330 0 0 {name=lbb6 lab=BOFF}
T {baseline Coff = 7 Cu, 2.94 pF, drawn from the same units so the ratio tracks} 200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 300 0 0 {name=CS0 model=cap_mim_m3_1 W=14.35 L=14.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 270 0 0 {name=lts lab=TOP}
C {lab_pin.sym} 1040 330 0 0 {name=lbs lab=VSSA}
T {spare unit, bottom plate on VSSA} 1040 360 0 0 0.2 0.2 {}
T {The layout rings the 24 positions with 24 dummies, both plates on VSSA; LVS drops shorted devices, so they are not drawn here} 200 420 0 0 0.2 0.2 {}
