* Leaf cells that draw known currents for the supply split: 1.8 V across each resistor

.subckt cdc_ota VDDA VSSA INP INN OUT IBIAS PD
r1 VDDA VSSA 1meg
.ends cdc_ota

.subckt cdc_tgate VDDA VSSA A B EN
r1 VDDA VSSA 18meg
.ends cdc_tgate

.subckt cdc_bias VDDA VSSA PD IBIAS VMID
r1 VDDA VSSA 3.6meg
.ends cdc_bias

.subckt cdc_plate_driver VREF VSSA SEL PHASE PLATE
r2 VREF VSSA 9meg
.ends cdc_plate_driver

.subckt cmid_stand_in A B
c1 A B 10p
.ends cmid_stand_in
