* One conversion, for scripts/convert.py
* The caller includes the models and cells first and sets .param cx.

.include ../spice/cdc_core.spice
.include sensor.spice
.include logic.spice

* supplies, with the reference and the clock through real source resistance
vdda vdda 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 100
vclk clksrc 0 pulse(0 {dvdd} 25u 20n 20n 24.98u 50u)
rclk clksrc clk 1k

* PD spans one falling clock edge so the logic resets, then START is held for a single conversion
vpd pdsrc 0 pwl(0 {dvdd} 60u {dvdd} 60.1u 0)
rpd pdsrc pd 1k
vstart start 0 pwl(0 0 210u 0 210.1u {dvdd} 300u {dvdd} 300.1u 0)

xcore vdda 0 vref clk pd exc sns s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 base excen rst1 rst2 coml compm comph
+ cdc_core
xsensor exc sns cdc_sensor cx={cx} cexc={cexc} csns={csns}
xlogic clk pd start coml compm comph s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 base excen rst1 rst2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 drdy cdc_logic

* KLU and device bypass halve the run time. On the first release's circuit at tt they gave the same
* code at 6.0 pF as the defaults. Steps up to 5 us cross the quiet part of each phase, and every
* edge still sets its own step.
.option klu bypass=1
.tran 1u 4.3m 0 5u
.save v(xcore.v1) v(xcore.v2) v(xcore.vmid) v(drdy) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
+ v(d10) v(d11) v(d12) v(d13) i(vdda) i(vref)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15)

* conversion runs from the falling edge at 250 us, the fine step from 450 us, DRDY at 4250 us

* integrator swings about VMID in the fine step, and the bank's own units, mismatch included
.control
run
meas tran t_drdy when v(drdy)=0.8 rise=1
meas tran i_vdda avg i(vdda) from=250u to=4250u
meas tran i_vref avg i(vref) from=250u to=4250u
* units of the first fine packet, D = k
meas tran sel0 find v(s0) at=460u
meas tran sel1 find v(s1) at=460u
meas tran sel2 find v(s2) at=460u
meas tran sel3 find v(s3) at=460u
meas tran sel4 find v(s4) at=460u
meas tran sel5 find v(s5) at=460u
meas tran sel6 find v(s6) at=460u
meas tran sel7 find v(s7) at=460u
meas tran sel8 find v(s8) at=460u
meas tran sel9 find v(s9) at=460u
meas tran sel10 find v(s10) at=460u
meas tran sel11 find v(s11) at=460u
meas tran sel12 find v(s12) at=460u
meas tran sel13 find v(s13) at=460u
meas tran sel14 find v(s14) at=460u
meas tran sel15 find v(s15) at=460u
meas tran bit0 find v(d0) at=4280u
meas tran bit1 find v(d1) at=4280u
meas tran bit2 find v(d2) at=4280u
meas tran bit3 find v(d3) at=4280u
meas tran bit4 find v(d4) at=4280u
meas tran bit5 find v(d5) at=4280u
meas tran bit6 find v(d6) at=4280u
meas tran bit7 find v(d7) at=4280u
meas tran bit8 find v(d8) at=4280u
meas tran bit9 find v(d9) at=4280u
meas tran bit10 find v(d10) at=4280u
meas tran bit11 find v(d11) at=4280u
meas tran bit12 find v(d12) at=4280u
meas tran bit13 find v(d13) at=4280u
let v1_about_mid = v(xcore.v1) - v(xcore.vmid)
let v2_about_mid = v(xcore.v2) - v(xcore.vmid)
meas tran v1_high max v1_about_mid from=450u to=4250u
meas tran v1_low min v1_about_mid from=450u to=4250u
meas tran v2_high max v2_about_mid from=450u to=4250u
meas tran v2_low min v2_about_mid from=450u to=4250u
* bank unit and baseline from the netlist
* supply current by block
.endc
