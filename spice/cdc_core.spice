* Analog core

.include cdc_int1.spice
.include cdc_int2.spice
.include cdc_frontend.spice

.subckt cdc_core VDDA VSSA VREF CLK PD EXC SNS
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ BASE_EN EXC_EN RST1 RST2 COMP

xbias VDDA VSSA PD IB1 IB2 VMID cdc_bias
xphases VDDA VSSA CLK PD RST1 RST2 PHI1 PHI2E PHI2 PHI1P STROBE R1 R1B R2 R2B cdc_phases

xfront VREF VDDA VSSA EXC SNS VG1 PHI1 PHI2E PHI2 PHI1P
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 BASE_EN EXC_EN
+ cdc_frontend

xint1 VDDA VSSA VG1 V1 VMID IB1 PD R1 R1B AMP1 AMP1 cdc_int1
xint2 VDDA VSSA V1 V2 VMID IB2 PD PHI1 PHI2E R2 R2B AMP2 AMP2 cdc_int2

* weights 2 : 3 on v1 and v2 against VMID
* The comparator reads VMID from two sampled copies, released with S2 before the strobe. Each copy
* carries about the capacitance of the integrator output it faces, so the strobe kicks both inputs
* of a pair alike. Read straight from the stiff VMID, the kick on v1 and v2 alone was a 25 mV offset.
xcomp VDDA VSSA V1 REF1 V2 REF2 STROBE COMP cdc_comparator
xref1 VDDA VSSA VMID REF1 PHI2E cdc_tgate
xref2 VDDA VSSA VMID REF2 PHI2E cdc_tgate
xcref1 REF1 VSSA sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xcref2 REF2 VSSA sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1

* VMID decoupling, 10 pF
xcmid VMID VSSA sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1

* estimated wire loads
cwmid VMID VSSA 0.3p
cwstrobe STROBE VSSA 50f

.ends cdc_core
