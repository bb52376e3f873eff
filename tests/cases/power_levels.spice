* Hand-written levels for the supply split: an integrator that holds an amplifier and a switch, a bias,
* two plate drivers (one of them eight in parallel) and a capacitor that draws nothing from a supply

.subckt cdc_int1 VDDA VSSA IN OUT VMID IBIAS PD
xota VDDA VSSA VSSA IN OUT IBIAS PD cdc_ota
xrin VDDA VSSA IN VSSA PD
+ cdc_tgate
cwin IN VSSA 50f
.ends cdc_int1

.subckt cdc_core VDDA VSSA VREF PD EXC SEL
xbias VDDA VSSA PD IB VMID cdc_bias
xint1 VDDA VSSA VG V1 VMID IB PD cdc_int1
xd0 VREF VSSA SEL PD B0 cdc_plate_driver
xdexc VREF VSSA PD PD EXC cdc_plate_driver m=8
xcmid VMID VSSA cmid_stand_in
.ends cdc_core
