power-down current of the core and of each leaf
.include ../spice/cdc_core.spice
.include sensor.spice

* whole core in power-down, clock running
vdda vdda 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 100
vclk clksrc 0 pulse(0 {dvdd} 25u 20n 20n 24.98u 50u)
rclk clksrc clk 1k
vpd pd 0 {dvdd}

* PD holds the control logic in reset, so its outputs are driven at their reset levels here. The
* logic's co-simulation is left out: a step that ngspice rejects behind the logic's time voids the run.
vsel sel 0 0
vbase base 0 0
vexc excen 0 0
vrst rst 0 {dvdd}

xcore vdda 0 vref clk pd exc sns sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel base excen rst rst
+ coml compm comph cdc_core
xsensor exc sns cdc_sensor cx=6p

* each leaf alone in its power-down state, on its own supply
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 pd bias_ib1 bias_ib2 bias_mid cdc_bias
cbias bias_mid 0 10p

vota vdd_ota 0 {vdd}
xota vdd_ota 0 0 ota_vg ota_out ota_ib pd cdc_ota
cota ota_out ota_vg 8p

* Its strobe never rises here, so start its output latch on one side: at ff_hot the operating point
* otherwise found the latch's balance point, which draws microamps that no powered-up latch holds.
vcomp vdd_comp 0 {vdd}
xcomp vdd_comp 0 0 0 0 0 0 comp_out cdc_comparator
.ic v(comp_out)=0

vph vdd_ph 0 {vdd}
xph vdd_ph 0 clk pd vdd_ph vdd_ph ph1 ph2e ph2 ph1p phs phr1 phr1b phr2 phr2b cdc_phases

vpref ref_pdrv 0 {vref}
xpdrv ref_pdrv 0 0 0 pdrv_plate cdc_plate_driver
cpdrv pdrv_plate 0 0.5p

vtg vdd_tg 0 {vdd}
xtgon vdd_tg 0 0 tg_b1 vdd_tg cdc_tgate
xtgoff vdd_tg 0 0 tg_b2 0 cdc_tgate
ctg1 tg_b1 0 0.1p
ctg2 tg_b2 0 0.1p

.tran 1u 500u
.save i(vdda) i(vref) i(vbias) i(vota) i(vcomp) i(vph) i(vpref) i(vtg)

* mean over the last 100 us; leaves scaled by their count in the core, drivers in parallel counted each
.meas tran core_vdda avg i(vdda) from=400u to=500u
.meas tran core_vref avg i(vref) from=400u to=500u
.meas tran leaf_bias avg i(vbias) from=400u to=500u
.meas tran leaf_ota avg i(vota) from=400u to=500u
.meas tran leaf_comp avg i(vcomp) from=400u to=500u
.meas tran leaf_phases avg i(vph) from=400u to=500u
.meas tran leaf_driver_ref avg i(vpref) from=400u to=500u
.meas tran leaf_tgate avg i(vtg) from=400u to=500u
.meas tran pd_current_na param='-(core_vdda + core_vref) * 1e9'
.meas tran bias_na param='-leaf_bias * 1e9'
.meas tran otas_na param='-2 * leaf_ota * 1e9'
.meas tran comparators_na param='-3 * leaf_comp * 1e9'
.meas tran phases_na param='-leaf_phases * 1e9'
.meas tran drivers_na param='-43 * leaf_driver_ref * 1e9'
.meas tran switches_na param='-8 * leaf_tgate * 1e9'
.meas tran reference_na param='-core_vref * 1e9'
.end
