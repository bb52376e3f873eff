* Charge that each packet leaves on the first integrator, for the behavioural model
* The caller includes the models and cells first and sets .param cx.

.include ../spice/cdc_frontend.spice
.include ../spice/cdc_int1.spice
.include ../spice/cdc_int2.spice
.include sensor.spice

* supplies, with the reference and the clock through real source resistance
vdda vdda 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 100
vclk clksrc 0 pulse(0 {dvdd} 25u 20n 20n 24.98u 50u)
rclk clksrc clk 1k
vpd pdsrc 0 pwl(0 {dvdd} 1u {dvdd} 1.1u 0)
rpd pdsrc pd 1k

* Both integrators reset in the phase 1 from 25 to 50 us, then take seven units against the sensor
* and the baseline in every packet from 50 us on
vrst rst 0 pwl(0 {dvdd} 55u {dvdd} 55.1u 0)
von on 0 {dvdd}
voff off 0 0

xbias vdda 0 pd ib1 ib2 vmid cdc_bias
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
xphases vdda 0 clk pd rst rst phi1 phi2e phi2 phi1p strobe r1 r1b r2 r2b cdc_phases
xfront vref vdda 0 exc sns vg1 phi1 phi2e phi2 phi1p
+ on on on on on on on off off off off off off off off off on on cdc_frontend
xsensor exc sns cdc_sensor cx={cx}
xint1 vdda 0 vg1 v1 vmid ib1 pd r1 r1b amp1 amp1 cdc_int1
xint2 vdda 0 v1 v2 vmid ib2 pd phi1 phi2e r2 r2b amp2 amp2 cdc_int2

.option klu bypass=1
.tran 1u 395u 0 5u
.save v(v1) v(vmid) v(vg1)

* v1 in phase 1 after the packets at 50 and 100 us, and after five more; the virtual ground at the
* end of each of those five packets
.control
run
let v1_about_mid = v(v1) - v(vmid)
meas tran v1_start_v find v1_about_mid at=140u
meas tran v1_end_v find v1_about_mid at=390u
meas tran vg1_end_v find v(vg1) at=173u
meas tran vg2_end_v find v(vg1) at=223u
meas tran vg3_end_v find v(vg1) at=273u
meas tran vg4_end_v find v(vg1) at=323u
meas tran vg5_end_v find v(vg1) at=373u
let vg_end_v = (vg1_end_v + vg2_end_v + vg3_end_v + vg4_end_v + vg5_end_v) / 5
let packet_cint1_f = @c.xint1.xcint.c1[capacitance]
print vg_end_v packet_cint1_f
* bank plates from the netlist
.endc
