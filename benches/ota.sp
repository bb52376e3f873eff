OTA1 open-loop figures at 30 nA bias
vdd vdda 0 {vdd}
vpd pd 0 0
ibias ibias 0 30n
vinp inp 0 dc 0 ac 1
x1 vdda 0 inp inn out ibias pd cdc_ota
cload out 0 1p

* Hold OUT at vmid with a servo on INN. Its crossover sits near 1 uHz, so every AC and noise
* point above 1 Hz sees the open loop, and the DC value of INN is the systematic offset.
vmid vmid 0 0.7
gservo 0 inn out vmid 1u
cservo inn 0 1k
rservo inn 0 1meg

* Power-down copy on its own supply, IBIAS left floating
vdd2 vdda2 0 {vdd}
x2 vdda2 0 0 0 out2 nc_ibias2 vdda2 cdc_ota

.control
* measure the operating point
op
let offset_mv = abs(v(inn)) * 1e3
let vsd1 = v(x1.tail) - v(x1.d1)
let vsd2 = v(x1.tail) - v(x1.x)
if vsd1 < vsd2
  let pair_vsd_mv = vsd1 * 1e3
else
  let pair_vsd_mv = vsd2 * 1e3
end
print offset_mv pair_vsd_mv

* sweep the open-loop gain
ac dec 20 1 10meg
meas ac gain_db find vdb(out) at=1
meas ac ugf_hz when vdb(out)=0
let phase_deg = 180 / pi * cph(v(out))
meas ac phase_ugf_deg find phase_deg at=ugf_hz

* take input noise at 100 Hz and 10 kHz, and fit white plus 1/f
noise v(out) vinp dec 1 100 10k
setplot noise1
let s_low = inoise_spectrum[0]^2
let s_high = inoise_spectrum[2]^2
let flicker = (s_low - s_high) / (1/100 - 1/10000)
let white = s_high - flicker / 10000
let noise_white_nv = inoise_spectrum[2] * 1e9
let noise_flicker_corner_hz = flicker / white
print noise_white_nv noise_flicker_corner_hz

* take supply currents from a transient
save v(out2) i(vdd) i(vdd2)
tran 1u 300u
meas tran supply_active avg i(vdd) from=100u to=300u
meas tran supply_down avg i(vdd2) from=100u to=300u
meas tran out_down max v(out2) from=100u to=300u
let iq_na = -supply_active * 1e9
let pd_na = -supply_down * 1e9
let pd_out_mv = out_down * 1e3
print iq_na pd_na pd_out_mv
.endc
.end
