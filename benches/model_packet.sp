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

* Both integrators reset in the phase 1 from 25 to 50 us, then take the first `units` units against
* the sensor and the baseline in every packet from 50 us on
vrst rst 0 pwl(0 {dvdd} 55u {dvdd} 55.1u 0)
von on 0 {dvdd}
vsel0 s0 0 {units > 0 ? dvdd : 0}
vsel1 s1 0 {units > 1 ? dvdd : 0}
vsel2 s2 0 {units > 2 ? dvdd : 0}
vsel3 s3 0 {units > 3 ? dvdd : 0}
vsel4 s4 0 {units > 4 ? dvdd : 0}
vsel5 s5 0 {units > 5 ? dvdd : 0}
vsel6 s6 0 {units > 6 ? dvdd : 0}
vsel7 s7 0 {units > 7 ? dvdd : 0}
vsel8 s8 0 {units > 8 ? dvdd : 0}
vsel9 s9 0 {units > 9 ? dvdd : 0}
vsel10 s10 0 {units > 10 ? dvdd : 0}
vsel11 s11 0 {units > 11 ? dvdd : 0}
vsel12 s12 0 {units > 12 ? dvdd : 0}
vsel13 s13 0 {units > 13 ? dvdd : 0}
vsel14 s14 0 {units > 14 ? dvdd : 0}
vsel15 s15 0 {units > 15 ? dvdd : 0}

xbias vdda 0 pd ib1 ib2 vmid cdc_bias
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
xphases vdda 0 clk pd rst rst phi1 phi2e phi2 phi1p strobe r1 r1b r2 r2b cdc_phases
xfront vref vdda 0 exc sns vg1 phi1 phi2e phi2 phi1p
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 on on cdc_frontend
xsensor exc sns cdc_sensor cx={cx}
xint1 vdda 0 vg1 v1 vmid ib1 pd r1 r1b amp1 amp1 cdc_int1
xint2 vdda 0 v1 v2 vmid ib2 pd phi1 phi2e r2 r2b amp2 amp2 cdc_int2

* Steps of at most 0.2 us and no device bypass: with 5 us steps and bypass, the virtual ground at
* the end of phase 2 wandered by 0.6 mV from packet to packet at ss_cold and the charge moved by
* 0.5 fC a packet at tt
.option klu
.tran 0.1u 395u 0 0.2u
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
