* Comparator thresholds for the behavioural model
* The quantizer bench's circuit and loads, read in one ramp of 10 mV a strobe.
* The caller includes the models and cells first.

.include ../spice/cdc_quantizer.spice
vdd vdda 0 {vdd}
vmid vmid 0 0.7

* strobe every 1 us, as in the quantizer bench
vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
rclk clksrc clk 1k
vpd pd 0 pwl(0 {vdd} 0.7u {vdd} 0.72u 0)
vnr rst 0 0
xphases vdda 0 clk pd rst rst phi1 phi2e phi2 phi1p strobe r1 r1b r2 r2b cdc_phases

* y = 2 (v1 - vmid) + 3 (v2 - vmid) through v1 alone, from -270 mV at strobe 4 to +200 mV at
* strobe 51. The thresholds of the locked corners span -212 to +133 mV, 58 mV inside either end.
vy y 0 pwl(0 -0.3 3.5u -0.3 3.51u -0.275 51.5u 0.205)
bv1 v1src 0 v=0.7+v(y)/2
vv2 v2src 0 0.7
rv1 v1src v1 100k
cv1 v1 0 0.36p
rv2 v2src v2 100k
cv2 v2 0 0.36p

xquant vdda 0 vmid v1 v2 phi2e strobe coml compm comph cdc_quantizer
cl coml 0 20f
cm compm 0 20f
ch comph 0 20f

.option klu bypass=1
.tran 10n 52u
.save v(y) v(coml) v(compm) v(comph)

* each comparator's first and last decision, and y at its first decision of 1
.meas tran compl_first find v(coml) at=4.6u
.meas tran compl_last find v(coml) at=51.6u
.meas tran compm_first find v(compm) at=4.6u
.meas tran compm_last find v(compm) at=51.6u
.meas tran comph_first find v(comph) at=4.6u
.meas tran comph_last find v(comph) at=51.6u
.meas tran compl_read_v find v(y) when v(coml)={vdd/2} rise=1 td=4.6u
.meas tran compm_read_v find v(y) when v(compm)={vdd/2} rise=1 td=4.6u
.meas tran comph_read_v find v(y) when v(comph)={vdd/2} rise=1 td=4.6u
