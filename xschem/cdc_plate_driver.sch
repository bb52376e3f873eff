v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate driver} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=VREF}
C {iopin.sym} 0 -280 0 0 {name=p3 lab=VSSA}
C {ipin.sym} 0 -250 0 0 {name=p4 lab=SEL}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=PHASE}
C {opin.sym} 0 -190 0 0 {name=p6 lab=PLATE}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -100 0 0 {name=M1 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=GATE}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VREF}
T {NAND pull-up on VREF, so GATE rises to the level of M5's source at every VDDA and M5 is off in power-down. HVT for power-down leakage, L=0.6 because the ss model of a 0.42 um HVT PMOS leaks uA at L=0.4 to 0.5} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 20 0 0 {name=M2 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -10 0 1 {name=l5 lab=VREF}
C {lab_pin.sym} 180 20 0 0 {name=l6 lab=PHASE}
C {lab_pin.sym} 220 50 0 1 {name=l7 lab=GATE}
C {lab_pin.sym} 220 20 0 1 {name=l8 lab=VREF}
T {as M1} 260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 110 0 1 {name=l9 lab=GATE}
C {lab_pin.sym} 180 140 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 220 170 0 1 {name=l11 lab=STACK}
C {lab_pin.sym} 220 140 0 1 {name=l12 lab=VSSA}
T {NAND pull-down, the SEL gate is the only load the logic sees} 260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 230 0 1 {name=l13 lab=STACK}
C {lab_pin.sym} 180 260 0 0 {name=l14 lab=PHASE}
C {lab_pin.sym} 220 290 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 220 260 0 1 {name=l16 lab=VSSA}
T {as M3} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -220 0 0 {name=M7 L=3.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -250 0 1 {name=l25 lab=VREF}
C {lab_pin.sym} 680 -220 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 720 -190 0 1 {name=l27 lab=UP}
C {lab_pin.sym} 720 -220 0 1 {name=l28 lab=VREF}
T {Pull-up limiter, gate held at VSSA. About 200 kOhm, so a unit plate moves in 0.2 us. EXC and the baseline take several drivers in parallel, so every plate edge has about the same time constant. Its gate never moves, so it costs no supply charge} 760 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M5 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -130 0 1 {name=l17 lab=UP}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=GATE}
C {lab_pin.sym} 720 -70 0 1 {name=l19 lab=PLATE}
C {lab_pin.sym} 720 -100 0 1 {name=l20 lab=VREF}
T {Pull-up switch beside the plate, so UP stays at VREF and the limiter's channel is never recharged. Short, so its gate charge is small and the limiter sets the edge} 760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=M6 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -10 0 1 {name=l21 lab=PLATE}
C {lab_pin.sym} 680 20 0 0 {name=l22 lab=GATE}
C {lab_pin.sym} 720 50 0 1 {name=l23 lab=DOWN}
C {lab_pin.sym} 720 20 0 1 {name=l24 lab=VSSA}
T {Pull-down switch beside the plate, as M5} 760 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=M8 L=14 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 110 0 1 {name=l29 lab=DOWN}
C {lab_pin.sym} 680 140 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} 720 170 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 720 140 0 1 {name=l32 lab=VSSA}
T {Pull-down limiter, L=14 matches the PMOS edge. Gate held at VREF, so both edges are driven from one level and keep their ratio at every supply. At 1.62 V a gate on VDDA made EXC fall late. On through power-down, so the plates rest at VSSA} 760 130 0 0 0.2 0.2 {}
