quantizer thresholds with all three comparators on modelled integrator outputs
.include ../spice/cdc_quantizer.spice
vdd vdda 0 {vdd}
vmid vmid 0 0.7

* Clock at 1 MHz so that one run holds a hundred strobes. Every sampled copy settles within a few
* ns, so the phases keep their order and the copies their levels at this rate.
vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
rclk clksrc clk 1k
vpd pd 0 pwl(0 {vdd} 0.7u {vdd} 0.72u 0)
vnr rst 0 0
xphases vdda 0 clk pd rst rst phi1 phi2e phi2 phi1p strobe r1 r1b r2 r2b cdc_phases

* y = 2 (v1 - vmid) + 3 (v2 - vmid), swept upwards through v1 alone: 3 mV a strobe across each
* threshold and about 20 mV a strobe between them
vy y 0 pwl(0 -0.3 5u -0.3 8u -0.26 46u -0.146 49u -0.045 79u 0.045 82u 0.11 112u 0.2 114u 0.23 116u 0.23)
bv1 v1src 0 v=0.7+v(y)/2
vv2 v2src 0 0.7

* Integrator outputs as the strobe sees them: 0.36 pF each, recovering through the amplifier. A
* converter transient at tt shows each output kicked as hard as its 0.12 pF copies, three times over.
rv1 v1src v1 100k
cv1 v1 0 0.36p
rv2 v2src v2 100k
cv2 v2 0 0.36p

xquant vdda 0 vmid v1 v2 phi2e strobe coml compm comph cdc_quantizer
cl coml 0 20f
cm compm 0 20f
ch comph 0 20f

.tran 10n 116u
.save v(y) v(coml) v(compm) v(comph)

* y at each comparator's first decision of 1; the threshold lies half a step below
.meas tran low_read find v(y) when v(coml)={vdd/2} rise=1 td=8u
.meas tran mid_read find v(y) when v(compm)={vdd/2} rise=1 td=49u
.meas tran high_read find v(y) when v(comph)={vdd/2} rise=1 td=82u

* one unit's step on v1, VREF Cu / Cint1 from the MIM areas
.param unit_step={vref*14.35*14.35/(63.1*63.1)}
.meas tran offset_mid_mv param='(mid_read-1.5m)*1000'
.meas tran threshold_low_mv param='(low_read-1.5m)*1000'
.meas tran threshold_high_mv param='(high_read-1.5m)*1000'
.meas tran lower_gap_units param='(mid_read-low_read)/unit_step'
.meas tran upper_gap_units param='(high_read-mid_read)/unit_step'
.end
