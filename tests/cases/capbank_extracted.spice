* Bank as Magic extracts it: units out of order, shorted dummies, wiring capacitors
.subckt cdc_capbank TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ BOFF VSSA
X0 TOP B15 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X1 TOP B14 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X2 TOP B13 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X3 TOP B12 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X4 TOP B11 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X5 TOP B10 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X6 TOP B9 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X7 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X8 TOP B7 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X9 TOP B6 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X10 TOP B5 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X11 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X12 TOP B3 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X13 TOP B2 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X14 TOP B1 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X15 TOP B0 sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X16 TOP BOFF sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X17 TOP BOFF sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X18 TOP BOFF sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X19 TOP BOFF sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X20 TOP BOFF sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X21 TOP BOFF sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X22 TOP BOFF sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X23 TOP VSSA sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X24 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
X25 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 l=14.35 w=14.35
Cw0 B0 TOP 1.9e-14
Cw1 B0 VSSA 2.1e-15
Cw2 B1 TOP 1.9e-14
Cw3 B1 VSSA 2.1e-15
Cw4 B2 TOP 1.9e-14
Cw5 B2 VSSA 2.1e-15
Cw6 B3 TOP 1.9e-14
Cw7 B3 VSSA 2.1e-15
Cw8 B4 TOP 1.9e-14
Cw9 B4 VSSA 2.1e-15
Cw10 B5 TOP 1.9e-14
Cw11 B5 VSSA 2.1e-15
Cw12 B6 TOP 1.9e-14
Cw13 B6 VSSA 2.1e-15
Cw14 B7 TOP 1.9e-14
Cw15 B7 VSSA 2.1e-15
Cw16 B8 TOP 1.9e-14
Cw17 B8 VSSA 2.1e-15
Cw18 B9 TOP 1.9e-14
Cw19 B9 VSSA 2.1e-15
Cw20 B10 TOP 1.9e-14
Cw21 B10 VSSA 2.1e-15
Cw22 B11 TOP 1.9e-14
Cw23 B11 VSSA 2.1e-15
Cw24 B12 TOP 1.9e-14
Cw25 B12 VSSA 2.1e-15
Cw26 B13 TOP 1.9e-14
Cw27 B13 VSSA 2.1e-15
Cw28 B14 TOP 1.9e-14
Cw29 B14 VSSA 2.1e-15
Cw30 B15 TOP 1.9e-14
Cw31 B15 VSSA 2.1e-15
Cw32 B0 B14 7.3e-15
Cw33 TOP BOFF 1.33e-13
Cw34 TOP VSSA 3.5e-14
Cw35 TOP untied_substrate 2.5e-14
Rsubstrate untied_substrate 0 1m
.ends cdc_capbank
