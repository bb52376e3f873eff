* Analog core

.include cdc_int1.spice
.include cdc_int2.spice
.include cdc_frontend.spice
.include cdc_quantizer.spice

.subckt cdc_core VDDA VSSA VREF CLK PD EXC SNS
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ BASE_EN EXC_EN RST1 RST2 COMPL COMPM COMPH

xbias VDDA VSSA PD IB1 IB2 VMID cdc_bias
xphases VDDA VSSA CLK PD RST1 RST2 PHI1 PHI2E PHI2 PHI1P STROBE R1 R1B R2 R2B cdc_phases

xfront VREF VDDA VSSA EXC SNS VG1 PHI1 PHI2E PHI2 PHI1P
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 BASE_EN EXC_EN
+ cdc_frontend

xint1 VDDA VSSA VG1 V1 VMID IB1 PD R1 R1B AMP1 AMP1 cdc_int1
xint2 VDDA VSSA V1 V2 VMID IB2 PD PHI1 PHI2E R2 R2B AMP2 AMP2 cdc_int2

* three comparators, weights 2 : 3 on v1 and v2 against VMID
xquant VDDA VSSA VMID V1 V2 PHI2E STROBE COMPL COMPM COMPH cdc_quantizer

* VMID decoupling, 10 pF
xcmid VMID VSSA sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1

* estimated wire loads
cwmid VMID VSSA 0.3p

.ends cdc_core
