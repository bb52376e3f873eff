Integrator loop gain and phase margin, Tian probe at each OTA output
.include ../spice/cdc_core.spice
.include sensor.spice

* supplies and reference
vdd vdda 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 100
vpd pd 0 0
von on 0 {vdd}
voff off 0 0

* Each chain is the converter's analog path frozen in one configuration: the bias, the front end with
* the sensor, both integrators and the quantizer with its loads, strobe low. Every loop is broken
* between the OTA output (AMP) and the series switch (SWIN), where vprobe carries the voltage
* injection and iprobe the current injection (Tian's method).
* In reset the series switch is open and VG is shorted to VSSA, so there is no loop to check.
* The unit plates sit on VSSA. With every unit on VREF instead, the margins at tt move by under 0.1 deg.
* A 1e9 H path from each output to its VG, offset by VMID, sets the operating point and is open
* above 1 Hz. It reaches the second integrator's VG as an inner net.

* integrating (phase 2), smallest sensor 4 pF
xbias_i vdda 0 pd ib1_i ib2_i vmid_i cdc_bias
xcmid_i vmid_i 0 sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
cwmid_i vmid_i 0 0.3p
xfront_i vref vdda 0 exc_i sns_i vg1_i off on on off
+ off off off off off off off off off off off off off off off off on on cdc_frontend
xsensor_i exc_i sns_i cdc_sensor cx=4p
xint1_i vdda 0 vg1_i v1_i vmid_i ib1_i pd off on amp1_i swin1_i cdc_int1
vprobe1_i amp1_i swin1_i dc 0 ac 0
iprobe1_i 0 amp1_i dc 0 ac 0
xint2_i vdda 0 v1_i v2_i vmid_i ib2_i pd off on off on amp2_i swin2_i cdc_int2
vprobe2_i amp2_i swin2_i dc 0 ac 0
iprobe2_i 0 amp2_i dc 0 ac 0
xquant_i vdda 0 vmid_i v1_i v2_i on off coml_i compm_i comph_i cdc_quantizer
ldc1_i v1_i dc1_i 1e9
edc1_i dc1_i vg1_i vmid_i 0 1
ldc2_i v2_i dc2_i 1e9
edc2_i dc2_i xint2_i.vg vmid_i 0 1

* integrating (phase 2), nominal sensor 6 pF, for the crossover
xbias_n vdda 0 pd ib1_n ib2_n vmid_n cdc_bias
xcmid_n vmid_n 0 sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
cwmid_n vmid_n 0 0.3p
xfront_n vref vdda 0 exc_n sns_n vg1_n off on on off
+ off off off off off off off off off off off off off off off off on on cdc_frontend
xsensor_n exc_n sns_n cdc_sensor cx=6p
xint1_n vdda 0 vg1_n v1_n vmid_n ib1_n pd off on amp1_n swin1_n cdc_int1
vprobe1_n amp1_n swin1_n dc 0 ac 0
iprobe1_n 0 amp1_n dc 0 ac 0
xint2_n vdda 0 v1_n v2_n vmid_n ib2_n pd off on off on amp2_n swin2_n cdc_int2
vprobe2_n amp2_n swin2_n dc 0 ac 0
iprobe2_n 0 amp2_n dc 0 ac 0
xquant_n vdda 0 vmid_n v1_n v2_n on off coml_n compm_n comph_n cdc_quantizer
ldc1_n v1_n dc1_n 1e9
edc1_n dc1_n vg1_n vmid_n 0 1
ldc2_n v2_n dc2_n 1e9
edc2_n dc2_n xint2_n.vg vmid_n 0 1

* holding (phase 1): S2 open, v1 samples onto Cs2, Cs2 away from VG2
xbias_h vdda 0 pd ib1_h ib2_h vmid_h cdc_bias
xcmid_h vmid_h 0 sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
cwmid_h vmid_h 0 0.3p
xfront_h vref vdda 0 exc_h sns_h vg1_h on off off on
+ off off off off off off off off off off off off off off off off on on cdc_frontend
xsensor_h exc_h sns_h cdc_sensor cx=4p
xint1_h vdda 0 vg1_h v1_h vmid_h ib1_h pd off on amp1_h swin1_h cdc_int1
vprobe1_h amp1_h swin1_h dc 0 ac 0
iprobe1_h 0 amp1_h dc 0 ac 0
xint2_h vdda 0 v1_h v2_h vmid_h ib2_h pd on off off on amp2_h swin2_h cdc_int2
vprobe2_h amp2_h swin2_h dc 0 ac 0
iprobe2_h 0 amp2_h dc 0 ac 0
xquant_h vdda 0 vmid_h v1_h v2_h off off coml_h compm_h comph_h cdc_quantizer
ldc1_h v1_h dc1_h 1e9
edc1_h dc1_h vg1_h vmid_h 0 1
ldc2_h v2_h dc2_h 1e9
edc2_h dc2_h xint2_h.vg vmid_h 0 1


.control
save v(amp1_i) v(amp1_n) v(amp1_h) v(amp2_i) v(amp2_n) v(amp2_h)
+ i(vprobe1_i) i(vprobe1_n) i(vprobe1_h) i(vprobe2_i) i(vprobe2_n) i(vprobe2_h)

* inject voltage into each first loop, then current
foreach k i n h
  alter vprobe1_$k acmag=1
end
ac dec 40 100 10meg
foreach k i n h
  let vfirst_$k = v(amp1_$k)
  let ifirst_$k = i(vprobe1_$k)
  alter vprobe1_$k acmag=0
  alter iprobe1_$k acmag=1
end
ac dec 40 100 10meg

* combine the two runs into the first loop's gain
foreach k i n h
  let t_$k = -1/(1 - 1/(2*(ac1.ifirst_$k*v(amp1_$k) - ac1.vfirst_$k*i(vprobe1_$k)) + ac1.vfirst_$k + i(vprobe1_$k)))
  let phase1_$k = 180 + 180/pi*cph(t_$k)
  let mag1_$k = vdb(t_$k)
  alter iprobe1_$k acmag=0
  alter vprobe2_$k acmag=1
end
meas ac ugf_int1_integ_hz when mag1_i=0 fall=1
meas ac pm_int1_integ_deg find phase1_i at=ugf_int1_integ_hz
meas ac ugf_int1_hz when mag1_n=0 fall=1
meas ac pm_int1_nominal_deg find phase1_n at=ugf_int1_hz
meas ac ugf_int1_hold_hz when mag1_h=0 fall=1
meas ac pm_int1_hold_deg find phase1_h at=ugf_int1_hold_hz

* inject voltage into each second loop, then current
ac dec 40 100 10meg
foreach k i n h
  let vfirst_$k = v(amp2_$k)
  let ifirst_$k = i(vprobe2_$k)
  alter vprobe2_$k acmag=0
  alter iprobe2_$k acmag=1
end
ac dec 40 100 10meg

* combine the two runs into the second loop's gain
foreach k i n h
  let t_$k = -1/(1 - 1/(2*(ac3.ifirst_$k*v(amp2_$k) - ac3.vfirst_$k*i(vprobe2_$k)) + ac3.vfirst_$k + i(vprobe2_$k)))
  let phase2_$k = 180 + 180/pi*cph(t_$k)
  let mag2_$k = vdb(t_$k)
end
meas ac ugf_int2_hz when mag2_i=0 fall=1
meas ac pm_int2_integ_deg find phase2_i at=ugf_int2_hz
meas ac ugf_int2_nominal_hz when mag2_n=0 fall=1
meas ac pm_int2_nominal_deg find phase2_n at=ugf_int2_nominal_hz
meas ac ugf_int2_hold_hz when mag2_h=0 fall=1
meas ac pm_int2_hold_deg find phase2_h at=ugf_int2_hold_hz

* keep the worst margin of each OTA
let pm_int1_deg = ac2.pm_int1_integ_deg
if ac2.pm_int1_hold_deg < pm_int1_deg
  let pm_int1_deg = ac2.pm_int1_hold_deg
end
if ac2.pm_int1_nominal_deg < pm_int1_deg
  let pm_int1_deg = ac2.pm_int1_nominal_deg
end
let pm_int2_deg = pm_int2_integ_deg
if pm_int2_hold_deg < pm_int2_deg
  let pm_int2_deg = pm_int2_hold_deg
end
if pm_int2_nominal_deg < pm_int2_deg
  let pm_int2_deg = pm_int2_nominal_deg
end
print pm_int1_deg pm_int2_deg

.endc
.end
