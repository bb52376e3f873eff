* Second integrator, delaying

.subckt cdc_int2 VDDA VSSA IN OUT VMID IBIAS PD PHI1 PHI2E R RB AMP SWIN

* sample IN against VSSA in phase 1, transfer from VMID in phase 2
xs1 VDDA VSSA IN LEFT PHI1 cdc_tgate
xs2 VDDA VSSA RIGHT VSSA PHI1 cdc_tgate
xs3 VDDA VSSA LEFT VMID PHI2E cdc_tgate
xs4 VDDA VSSA RIGHT VG PHI2E cdc_tgate
xcs RIGHT LEFT sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1

* amplifier and 6 pF integration capacitor, so Cs2 / Cint2 = 1/3
xota VDDA VSSA VSSA VG AMP IBIAS PD cdc_ota
xcint VG OUT sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1 m=1

* series switch and reset, AMP and SWIN joined outside
xser VDDA VSSA SWIN OUT RB cdc_tgate
xrin VDDA VSSA VG VSSA R cdc_tgate
xrout VDDA VSSA OUT VMID R cdc_tgate

* estimated wire loads
cwleft LEFT VSSA 50f
cwvg VG VSSA 50f
cwout OUT VSSA 200f

.ends cdc_int2
