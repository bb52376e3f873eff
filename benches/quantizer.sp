quantizer thresholds with all three comparators on modelled integrator outputs
.include ../spice/cdc_quantizer.spice
vdd vdda 0 {vdd}
vmid vmid 0 0.7

* Clock at 500 kHz, one strobe a cycle. At steps of up to 100 ns every corner of the clock and of
* the y steps was a time point, which looser tolerances do not keep (doc/solver_settings.rst).
vclk clksrc 0 pwl(0 0 2u 0 2.005u {vdd} 3u {vdd} 3.005u 0 4u 0) r=2u
rclk clksrc clk 1k
vpd pd 0 pwl(0 {vdd} 0.7u {vdd} 0.72u 0)
vnr rst 0 0
xphases vdda 0 clk pd rst rst phi1 phi2e phi2 phi1p strobe r1 r1b r2 r2b cdc_phases

* Integrator outputs as the strobe sees them. Besides the quantizer's own load, each output
* presents about 0.35 pF in a converter transient (the amplifier, the integration capacitor behind
* it and the wiring), and the amplifier restores it over a few hundred ns, long after a decision.
* The 100 kOhm sources do the same on the 2.4 pF, and about 1 mV of each kick is left at the next
* strobe. y is read on the nodes, so that residue does not enter the thresholds. v1 carries y and
* v2 sits at VMID.
rv1 v1src v1 100k
cv1 v1 0 0.35p
rv2 v2src v2 100k
cv2 v2 0 0.35p
vv2 v2src 0 0.7
bv1 v1src 0 v=0.7+v(y)/2

* Search y = 2 (v1 - vmid) + 3 (v2 - vmid) by successive approximation, eight strobes a
* comparator: the middle one from 0 in cycles 1 to 8, then the lower one from 140 mV below the
* middle threshold in cycles 9 to 16, then the upper one from 140 mV above it in cycles 17 to 24.
* After each decision y steps 300 ns into the cycle towards the threshold, by 64 mV halving
* every cycle, so the eighth strobe is 1 mV from the seventh.
vstep step 0 pwl(0 0 2.3u 0 2.305u 1 2.345u 1 2.35u 0 4.3u 0) r=2.3u
vlow low 0 pwl(0 0 18.4u 0 18.41u 1)
vhigh high 0 pwl(0 0 34.4u 0 34.41u 1)
bacm 0 accm i=1p*v(step)/45n*u(time-3u)*(1-v(low))*max(64m*pow(0.5, floor((time-4u)/2u)), 1m)*(1-2*v(compm)/{vdd})
bacl 0 accl i=1p*v(step)/45n*v(low)*(1-v(high))*max(64m*pow(0.5, floor((time-20u)/2u)), 1m)*(1-2*v(coml)/{vdd})
bach 0 acch i=1p*v(step)/45n*v(high)*max(64m*pow(0.5, floor((time-36u)/2u)), 1m)*(1-2*v(comph)/{vdd})
cacm accm 0 1p
cacl accl 0 1p
cach acch 0 1p
racm accm 0 1e12
racl accl 0 1e12
rach acch 0 1e12
by y 0 v=v(accm)+v(low)*(1-v(high))*(v(accl)-140m)+v(high)*(v(acch)+140m)

xquant vdda 0 vmid v1 v2 phi2e strobe coml compm comph cdc_quantizer
cl coml 0 20f
cm compm 0 20f
ch comph 0 20f

* The logic's bridges hold a converter run at a truncation tolerance of 1, and so does this bench:
* with the default, steps across the strobe moved the middle threshold by 9 mV. Steps of up to
* 100 ns between the events move each threshold by about 0.2 mV against 10 ns.
.option trtol=1
.tran 10n 50.6u 0 100n
.save v(vdda) v(v1) v(v2) v(vmid) v(coml) v(compm) v(comph)
.csparam unit_step={vref*14.35*14.35/(63.1*63.1)}

.include quantizer_thresholds.spice
.end
