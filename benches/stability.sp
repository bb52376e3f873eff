Integrator loop gain and phase margin, Tian probe at each OTA output
vdd vdda 0 {vdd}
vpd pd 0 0
vmid vmid 0 0.7
vsw_on on 0 {vdd}
vsw_off off 0 0

* Every configuration breaks its loop between the OTA output and the series switch: vprobe
* carries the voltage injection and iprobe the current injection (Tian's method).
* In reset the series switch is open and VG is shorted to VSSA, so there is no loop to check.
* An ideal 1e9 H path with a vmid offset sets each output to vmid at DC and is open above 1 Hz.
* Capacitors are MIM except the sensor, which is a bench model, and the wiring estimates.

* OTA1 integrating (phase 2), smallest sensor 4 pF
ib_a ib_a 0 30n
xota_a vdda 0 0 vg_a p_a ib_a pd cdc_ota
vprobe_a p_a y_a dc 0 ac 1
iprobe_a 0 p_a dc 0 ac 0
xser_a vdda 0 y_a v_a on cdc_tgate
xcint_a vg_a v_a sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1
xrst_vg_a vdda 0 vg_a 0 off cdc_tgate
xrst_v_a vdda 0 v_a vmid off cdc_tgate
xs2_a vdda 0 vg_a sns_a on cdc_tgate
xs1_a vdda 0 sns_a 0 off cdc_tgate
xbank_a sns_a 0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
csensor_a sns_a 0 4p
cpar_a sns_a 0 1.5p
xcs2sw_a vdda 0 v_a cs2_a off cdc_tgate
xcs2_a cs2_a vmid sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
ccomp_a v_a 0 20f
cwire_a v_a 0 0.2p
ldc_a v_a ldc_a 1e9
vdc_a ldc_a vg_a 0.7

* OTA1 integrating (phase 2), nominal sensor 6 pF, for the crossover
ib_n ib_n 0 30n
xota_n vdda 0 0 vg_n p_n ib_n pd cdc_ota
vprobe_n p_n y_n dc 0 ac 1
iprobe_n 0 p_n dc 0 ac 0
xser_n vdda 0 y_n v_n on cdc_tgate
xcint_n vg_n v_n sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1
xrst_vg_n vdda 0 vg_n 0 off cdc_tgate
xrst_v_n vdda 0 v_n vmid off cdc_tgate
xs2_n vdda 0 vg_n sns_n on cdc_tgate
xs1_n vdda 0 sns_n 0 off cdc_tgate
xbank_n sns_n 0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
csensor_n sns_n 0 6p
cpar_n sns_n 0 1.5p
xcs2sw_n vdda 0 v_n cs2_n off cdc_tgate
xcs2_n cs2_n vmid sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
ccomp_n v_n 0 20f
cwire_n v_n 0 0.2p
ldc_n v_n ldc_n 1e9
vdc_n ldc_n vg_n 0.7

* OTA1 holding (phase 1): S2 open, v1 samples onto Cs2
ib_b ib_b 0 30n
xota_b vdda 0 0 vg_b p_b ib_b pd cdc_ota
vprobe_b p_b y_b dc 0 ac 1
iprobe_b 0 p_b dc 0 ac 0
xser_b vdda 0 y_b v_b on cdc_tgate
xcint_b vg_b v_b sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1
xrst_vg_b vdda 0 vg_b 0 off cdc_tgate
xrst_v_b vdda 0 v_b vmid off cdc_tgate
xs2_b vdda 0 vg_b sns_b off cdc_tgate
xs1_b vdda 0 sns_b 0 on cdc_tgate
xcs2sw_b vdda 0 v_b cs2_b on cdc_tgate
xcs2_b cs2_b 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
ccomp_b v_b 0 20f
cwire_b v_b 0 0.2p
ldc_b v_b ldc_b 1e9
vdc_b ldc_b vg_b 0.7

* OTA2 integrating (phase 2): Cs2 joined from vmid to VG2
ib_c ib_c 0 10n
xota_c vdda 0 0 vg_c p_c ib_c pd cdc_ota
vprobe_c p_c y_c dc 0 ac 1
iprobe_c 0 p_c dc 0 ac 0
xser_c vdda 0 y_c v_c on cdc_tgate
xcint_c vg_c v_c sky130_fd_pr__cap_mim_m3_1 W=54.6 L=54.6 MF=1
xrst_vg_c vdda 0 vg_c 0 off cdc_tgate
xrst_v_c vdda 0 v_c vmid off cdc_tgate
xjoin_c vdda 0 vg_c cs2_c on cdc_tgate
xcs2_c cs2_c cs2m_c sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xref_c vdda 0 cs2m_c vmid on cdc_tgate
ccomp_c v_c 0 20f
cwire_c v_c 0 0.2p
ldc_c v_c ldc_c 1e9
vdc_c ldc_c vg_c 0.7

* OTA2 holding (phase 1): Cs2 away on v1
ib_d ib_d 0 10n
xota_d vdda 0 0 vg_d p_d ib_d pd cdc_ota
vprobe_d p_d y_d dc 0 ac 1
iprobe_d 0 p_d dc 0 ac 0
xser_d vdda 0 y_d v_d on cdc_tgate
xcint_d vg_d v_d sky130_fd_pr__cap_mim_m3_1 W=54.6 L=54.6 MF=1
xrst_vg_d vdda 0 vg_d 0 off cdc_tgate
xrst_v_d vdda 0 v_d vmid off cdc_tgate
xjoin_d vdda 0 vg_d cs2_d off cdc_tgate
vcs2_d cs2_d 0 0.7
ccomp_d v_d 0 20f
cwire_d v_d 0 0.2p
ldc_d v_d ldc_d 1e9
vdc_d ldc_d vg_d 0.7

.control
save v(p_a) v(p_n) v(p_b) v(p_c) v(p_d) i(vprobe_a) i(vprobe_n) i(vprobe_b) i(vprobe_c) i(vprobe_d)

* run the voltage injection, then the current injection
ac dec 40 100 10meg
foreach k a n b c d
  let vfirst_$k = v(p_$k)
  let ifirst_$k = i(vprobe_$k)
end
alter iprobe_a acmag=1
alter iprobe_n acmag=1
alter iprobe_b acmag=1
alter iprobe_c acmag=1
alter iprobe_d acmag=1
alter vprobe_a acmag=0
alter vprobe_n acmag=0
alter vprobe_b acmag=0
alter vprobe_c acmag=0
alter vprobe_d acmag=0
ac dec 40 100 10meg

* combine the two runs into the loop gain of each configuration
foreach k a n b c d
  let t_$k = -1/(1 - 1/(2*(ac1.ifirst_$k*v(p_$k) - ac1.vfirst_$k*i(vprobe_$k)) + ac1.vfirst_$k + i(vprobe_$k)))
  let phase_$k = 180 + 180/pi*cph(t_$k)
  let mag_$k = vdb(t_$k)
end
meas ac ugf_int1_integ_hz when mag_a=0 fall=1
meas ac pm_int1_integ_deg find phase_a at=ugf_int1_integ_hz
meas ac ugf_int1_hz when mag_n=0 fall=1
meas ac pm_int1_nominal_deg find phase_n at=ugf_int1_hz
meas ac ugf_int1_hold_hz when mag_b=0 fall=1
meas ac pm_int1_hold_deg find phase_b at=ugf_int1_hold_hz
meas ac ugf_int2_hz when mag_c=0 fall=1
meas ac pm_int2_integ_deg find phase_c at=ugf_int2_hz
meas ac ugf_int2_hold_hz when mag_d=0 fall=1
meas ac pm_int2_hold_deg find phase_d at=ugf_int2_hold_hz

* keep the worst margin of each OTA
let pm_int1_deg = pm_int1_integ_deg
if pm_int1_hold_deg < pm_int1_deg
  let pm_int1_deg = pm_int1_hold_deg
end
if pm_int1_nominal_deg < pm_int1_deg
  let pm_int1_deg = pm_int1_nominal_deg
end
let pm_int2_deg = pm_int2_integ_deg
if pm_int2_hold_deg < pm_int2_deg
  let pm_int2_deg = pm_int2_hold_deg
end
print pm_int1_deg pm_int2_deg

.endc
.end
