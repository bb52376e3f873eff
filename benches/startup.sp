cdc_bias start-up into the whole analog core, from every node at ground
* Leaves out the control logic and the running clock: the logic's outputs are held at their reset levels.
.include ../spice/cdc_core.spice
.include sensor.spice

* supplies ramp with PD held high, PD released at 10 us
vdda vdda 0 pwl(0 0 2u {vdd})
vref vrefsrc 0 pwl(0 0 2u {vref})
rref vrefsrc vref 100

* CLK is held high, so both integrators stay in reset with their outputs on VMID, its heaviest load.
* With the clock running, each integrator's first reset and phase 2 kick VMID by 20 to 50 mV whatever
* the bias does, because its amplifier output starts from VSSA. The wakeup bench covers that.
vclk clksrc 0 pwl(0 0 2u {dvdd})
rclk clksrc clk 1k
vpd pdr 0 pwl(0 0 2u {dvdd} 10u {dvdd} 10.1u 0)
rpd pdr pd 1k

* logic outputs before a conversion: both integrators in reset, no unit selected, excitation off
vsel sel 0 0
vbase base 0 0
vexc excen 0 0
vrst rst 0 pwl(0 0 2u {dvdd})

xcore vdda 0 vref clk pd exc sns sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel base excen rst rst
+ coml compm comph cdc_core
xsensor exc sns cdc_sensor cx=6p

.save v(xcore.vmid)
+ @m.xcore.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xint1.xota.xm5a.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.xint2.xota.xm5a.msky130_fd_pr__pfet_01v8[id]
.option method=gear
.tran 0.1u 210u uic

.control
run

* the first amplifier's bias current is MO1's drain current, each tail its M5A
let ibias1 = @m.xcore.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
let tail1 = abs(@m.xcore.xint1.xota.xm5a.msky130_fd_pr__pfet_01v8[id])
let tail2 = abs(@m.xcore.xint2.xota.xm5a.msky130_fd_pr__pfet_01v8[id])
let vmid = v(xcore.vmid)

* final values over the last 10 us
meas tran ibias1_final avg ibias1 from=200u to=210u
meas tran vmid_final avg vmid from=200u to=210u
meas tran tail1_final avg tail1 from=200u to=210u
meas tran tail2_final avg tail2 from=200u to=210u

* find the last sample outside each band after the release
let tvmid = 10u
let ttail1 = 10u
let ttail2 = 10u
let k = length(time) - 1
while k > 0
  if time[k] <= 10u
    break
  end
  if abs(vmid[k] - vmid_final) > 5m & tvmid = 10u
    let tvmid = time[k]
  end
  if abs(tail1[k] - tail1_final) > 0.02 * tail1_final & ttail1 = 10u
    let ttail1 = time[k]
  end
  if abs(tail2[k] - tail2_final) > 0.02 * tail2_final & ttail2 = 10u
    let ttail2 = time[k]
  end
  let k = k - 1
end
let tlast = max(max(tvmid, ttail1), ttail2)

* a bias left in its zero-current state has not settled, however flat its current is
let ibias1_final_na = ibias1_final * 1e9
if ibias1_final_na < 10
  let tlast = 210u
end
let settle_us = (tlast - 10u) * 1e6
let vmid_settle_us = (tvmid - 10u) * 1e6
let tail1_settle_us = (ttail1 - 10u) * 1e6
let tail2_settle_us = (ttail2 - 10u) * 1e6
let tail1_final_na = tail1_final * 1e9
let tail2_final_na = tail2_final * 1e9
echo "settle_us = $&settle_us"
echo "ibias1_final_na = $&ibias1_final_na"
echo "vmid_settle_us = $&vmid_settle_us"
echo "tail1_settle_us = $&tail1_settle_us"
echo "tail2_settle_us = $&tail2_settle_us"
echo "tail1_final_na = $&tail1_final_na"
echo "tail2_final_na = $&tail2_final_na"
.endc
.end
