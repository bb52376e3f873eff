* Bank as the schematic netlists it: 16 units, 7-unit baseline and a spare
.subckt cdc_capbank TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 BOFF VSSA
XCU0 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU1 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU2 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU3 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU4 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU5 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU6 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU7 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU8 TOP B8 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU9 TOP B9 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU10 TOP B10 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU11 TOP B11 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU12 TOP B12 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU13 TOP B13 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU14 TOP B14 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCU15 TOP B15 sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCB0 TOP BOFF sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCB1 TOP BOFF sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCB2 TOP BOFF sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCB3 TOP BOFF sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCB4 TOP BOFF sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCB5 TOP BOFF sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCB6 TOP BOFF sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
XCS0 TOP VSSA sky130_fd_pr__cap_mim_m3_1 W=14.35 L=14.35 MF=1 m=1
.ends
