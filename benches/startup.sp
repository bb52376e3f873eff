cdc_bias start-up from every node at ground

* supply ramps with PD held high, PD released at 10 us
vdd vdda 0 pwl(0 0 2u {vdd})
vpd pdr 0 pwl(0 0 2u {vdd} 10u {vdd} 10.1u 0)
rpd pdr pd 1k

* cell with its OTA loads and the VMID decoupling
x1 vdda 0 pd i1 i2 vmid cdc_bias
vi1 ib1 i1 0
vi2 ib2 i2 0
xl1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2
xl2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2
xcd vmid 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=71 mf=1 m=1

.save v(vmid) i(vi1)
.option method=gear
.tran 0.1u 100u uic

.control
run

* final values over the last 10 us
meas tran ibias1_final avg i(vi1) from=90u to=100u
meas tran vmid_final avg v(vmid) from=90u to=100u

* find the last sample outside either band after the release
let ierr = abs(i(vi1) - ibias1_final) / abs(ibias1_final)
let verr = abs(v(vmid) - vmid_final)
let tlast = 10u
let k = length(time) - 1
while k > 0
  if time[k] <= 10u
    break
  end
  if ierr[k] > 0.02 | verr[k] > 5m
    let tlast = time[k]
    break
  end
  let k = k - 1
end
* a bias left in its zero-current state has not settled, however flat its current is
let ibias1_final_na = ibias1_final * 1e9
if ibias1_final_na < 10
  let tlast = 100u
end
let settle_us = (tlast - 10u) * 1e6
echo "settle_us = $&settle_us"
echo "ibias1_final_na = $&ibias1_final_na"
.endc
.end
