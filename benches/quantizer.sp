quantizer thresholds with all three comparators on their loads
.include ../spice/cdc_quantizer.spice
vdd vdda 0 {vdd}
vmid vmid 0 0.7

* Clock at 1 MHz so that one run holds several hundred strobes. Every sampled copy settles within
* a few ns, so the phases keep their order and the copies their levels at this rate.
vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
rclk clksrc clk 1k
vpd pd 0 pwl(0 {vdd} 0.7u {vdd} 0.72u 0)
vr1 rst1 0 0
vr2 rst2 0 0
xphases vdda 0 clk pd rst1 rst2 phi1 phi2e phi2 phi1p strobe r1 r1b r2 r2b cdc_phases

* y = 2 (v1 - vmid) + 3 (v2 - vmid), swept through v1 alone, up and then down
* Slow windows of 2 mV a strobe around the expected thresholds, fast steps between them.
vy y 0 pwl(0 -0.26 5u -0.26
+ 15u -0.2 55u -0.08 65u -0.04 105u 0.04 115u 0.08 155u 0.2 165u 0.26
+ 175u 0.26 185u 0.2 225u 0.08 235u 0.04 275u -0.04 285u -0.08 325u -0.2 335u -0.26 340u -0.26)
bv1 v1src 0 v=0.7+v(y)/2
vv2 v2src 0 0.7

* integrator outputs as the strobe sees them: about 0.5 pF each, recovering through the amplifier
rv1 v1src v1 100k
cv1 v1 0 0.5p
rv2 v2src v2 100k
cv2 v2 0 0.5p

xquant vdda 0 vmid v1 v2 phi2e strobe coml compm comph cdc_quantizer
cl coml 0 20f
cm compm 0 20f
ch comph 0 20f

.tran 10n 340u
.save v(y) v(coml) v(compm) v(comph)

* thresholds from the first decision of 1 going up and the first of 0 coming down
.meas tran low_up find v(y) when v(coml)={vdd/2} rise=1 td=3u
.meas tran low_down find v(y) when v(coml)={vdd/2} fall=1 td=170u
.meas tran mid_up find v(y) when v(compm)={vdd/2} rise=1 td=3u
.meas tran mid_down find v(y) when v(compm)={vdd/2} fall=1 td=170u
.meas tran high_up find v(y) when v(comph)={vdd/2} rise=1 td=3u
.meas tran high_down find v(y) when v(comph)={vdd/2} fall=1 td=170u

* one unit's step on v1, VREF Cu / Cint1 from the MIM areas
.param unit_step={vref*14.35*14.35/(63.1*63.1)}
.meas tran threshold_low_mv param='(low_up+low_down)*500'
.meas tran offset_mid_mv param='(mid_up+mid_down)*500'
.meas tran threshold_high_mv param='(high_up+high_down)*500'
.meas tran threshold_low_units param='(low_up+low_down)/2/unit_step'
.meas tran threshold_high_units param='(high_up+high_down)/2/unit_step'
.meas tran gap_low_mv param='(mid_up+mid_down-low_up-low_down)*500'
.meas tran gap_high_mv param='(high_up+high_down-mid_up-mid_down)*500'
.end
