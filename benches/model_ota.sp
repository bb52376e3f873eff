* Both OTAs for the behavioural model, on the converter's bias
* The caller includes the models and cells first.

vdd vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ib1 ib2 vmid cdc_bias
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1

* Each input pair sits at VSSA, as in the integrators. The loads stand for the integrating phase:
* Cint1 in series with the sense node at 6 pF, and Cint2 in series with Cs2, each with 0.2 pF of
* wiring and comparator inputs.
vinp1 inp1 0 dc 0 ac 1
x1 vdda 0 inp1 inn1 out1 ib1 pd cdc_ota
cload1 out1 0 5.7p
vinp2 inp2 0 dc 0 ac 1
x2 vdda 0 inp2 inn2 out2 ib2 pd cdc_ota
cload2 out2 0 1.7p

* Hold each output at VMID with a servo on INN. Its crossover sits near 1 uHz, so the AC and noise
* points see the open loop, and the DC value of INN is the offset.
gservo1 0 inn1 out1 vmid 1u
cservo1 inn1 0 1k
rservo1 inn1 0 1meg
gservo2 0 inn2 out2 vmid 1u
cservo2 inn2 0 1k
rservo2 inn2 0 1meg

.control
* take the offsets at the operating point
op
let ota1_offset_v = v(inn1)
let ota2_offset_v = v(inn2)
let vmid_v = v(vmid)
print ota1_offset_v ota2_offset_v vmid_v

* sweep both open loops
ac dec 10 0.1 10meg
meas ac ota1_gain_db find vdb(out1) at=0.1
meas ac ota1_ugf_hz when vdb(out1)=0
meas ac ota2_gain_db find vdb(out2) at=0.1
meas ac ota2_ugf_hz when vdb(out2)=0

* input noise of each OTA, two points a decade
noise v(out1) vinp1 dec 2 10 10k
setplot noise1
let k = 0
while k < length(inoise_spectrum)
  let point_hz = frequency[k]
  let point_v = inoise_spectrum[k]
  echo ota1_noise_hz_$&k = $&point_hz
  echo ota1_noise_v_$&k = $&point_v
  let k = k + 1
end
noise v(out2) vinp2 dec 2 10 10k
setplot noise3
let k = 0
while k < length(inoise_spectrum)
  let point_hz = frequency[k]
  let point_v = inoise_spectrum[k]
  echo ota2_noise_hz_$&k = $&point_hz
  echo ota2_noise_v_$&k = $&point_v
  let k = k + 1
end
.endc
