* Switched-capacitor front end

.subckt cdc_frontend VREF VDDA VSSA EXC SNS VG PHI1 PHI2E PHI2 PHI1P
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 BASE_EN EXC_EN

* bank: 16 units, 7-unit baseline and a spare on the sense node
xbank SNS B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 BOFF VSSA cdc_capbank

* unit plates go to VREF in phase 2 where selected
xd0 VREF VSSA SEL0 PHI2 B0 cdc_plate_driver
xd1 VREF VSSA SEL1 PHI2 B1 cdc_plate_driver
xd2 VREF VSSA SEL2 PHI2 B2 cdc_plate_driver
xd3 VREF VSSA SEL3 PHI2 B3 cdc_plate_driver
xd4 VREF VSSA SEL4 PHI2 B4 cdc_plate_driver
xd5 VREF VSSA SEL5 PHI2 B5 cdc_plate_driver
xd6 VREF VSSA SEL6 PHI2 B6 cdc_plate_driver
xd7 VREF VSSA SEL7 PHI2 B7 cdc_plate_driver
xd8 VREF VSSA SEL8 PHI2 B8 cdc_plate_driver
xd9 VREF VSSA SEL9 PHI2 B9 cdc_plate_driver
xd10 VREF VSSA SEL10 PHI2 B10 cdc_plate_driver
xd11 VREF VSSA SEL11 PHI2 B11 cdc_plate_driver
xd12 VREF VSSA SEL12 PHI2 B12 cdc_plate_driver
xd13 VREF VSSA SEL13 PHI2 B13 cdc_plate_driver
xd14 VREF VSSA SEL14 PHI2 B14 cdc_plate_driver
xd15 VREF VSSA SEL15 PHI2 B15 cdc_plate_driver

* baseline plates in phase 2, excitation in phase 1
* One driver per 0.45 pF of load, so every edge at the sense node has about the same time constant.
* The baseline takes 7. EXC takes 20, for a 6 pF sensor with a 3 pF lead: its load runs from 5.7 pF
* (4.5 pF, 1 pF lead) to 17.7 pF (7.5 pF, 10 pF lead), and EXC then falls ahead of the plates with the
* lightest load and behind them with the heaviest.
xdoff VREF VSSA BASE_EN PHI2 BOFF cdc_plate_driver m=7
xdexc VREF VSSA EXC_EN PHI1P EXC cdc_plate_driver m=20

* S1 returns the sense node to VSSA, S2 joins it to the first integrator
xs1 VDDA VSSA SNS VSSA PHI1 cdc_tgate
xs2 VDDA VSSA SNS VG PHI2E cdc_tgate

* estimated wire loads
cwsns SNS VSSA 0.5p
cwexc EXC VSSA 0.2p

.ends cdc_frontend
