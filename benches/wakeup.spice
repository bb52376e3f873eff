* Wake-up from power-down, for scripts/wakeup.py
* The caller includes the models and cells first.

.include ../spice/cdc_core.spice
.include sensor.spice
.include logic.spice

* supplies, with the reference and the clock through real source resistance
vdda vdda 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 100
vclk clksrc 0 pulse(0 {dvdd} 25u 20n 20n 24.98u 50u)
rclk clksrc clk 1k

* reference conversion from 550 us, power-down from 4600 us, PD released on the rising edge at 4975 us,
* and START taken on the rising edge at 5075 us, exactly two periods after PD falls: the earliest start
vpd pdsrc 0 pwl(0 {dvdd} 60u {dvdd} 60.1u 0 4600u 0 4600.1u {dvdd} 4975u {dvdd} 4975.1u 0)
rpd pdsrc pd 1k
vstart start 0 pwl(0 0 510u 0 510.1u {dvdd} 600u {dvdd} 600.1u 0 5025u 0 5025.1u {dvdd} 5075.1u {dvdd} 5075.2u 0)

xcore vdda 0 vref clk pd exc sns s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 base excen rst1 rst2 coml compm comph
+ cdc_core
* 7.69 pF, so the reference conversion also checks the coarse step where each reset dumps about 2.5 pC on VMID
xsensor exc sns cdc_sensor cx=7.69p
xlogic clk pd start coml compm comph s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 base excen rst1 rst2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 drdy cdc_logic

* KLU and device bypass halve the run time. On the first release's circuit at tt they gave the same
* code at 6.0 pF as the defaults. Steps up to 5 us cross the quiet part of each phase, and every
* edge still sets its own step.
.option klu bypass=1
.tran 1u 9.2m 0 5u
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(drdy) i(vdda) i(vref)

* both codes, each read after its DRDY

.control
run
* supply currents for the datasheet's plot, averaged by the script
wrdata supply.txt i(vdda) i(vref)
meas tran t_ready_reference when v(drdy)=0.8 rise=1
meas tran t_ready_wake when v(drdy)=0.8 rise=2
meas tran ref0 find v(d0) at=4580u
meas tran wake0 find v(d0) at=9130u
meas tran ref1 find v(d1) at=4580u
meas tran wake1 find v(d1) at=9130u
meas tran ref2 find v(d2) at=4580u
meas tran wake2 find v(d2) at=9130u
meas tran ref3 find v(d3) at=4580u
meas tran wake3 find v(d3) at=9130u
meas tran ref4 find v(d4) at=4580u
meas tran wake4 find v(d4) at=9130u
meas tran ref5 find v(d5) at=4580u
meas tran wake5 find v(d5) at=9130u
meas tran ref6 find v(d6) at=4580u
meas tran wake6 find v(d6) at=9130u
meas tran ref7 find v(d7) at=4580u
meas tran wake7 find v(d7) at=9130u
meas tran ref8 find v(d8) at=4580u
meas tran wake8 find v(d8) at=9130u
meas tran ref9 find v(d9) at=4580u
meas tran wake9 find v(d9) at=9130u
meas tran ref10 find v(d10) at=4580u
meas tran wake10 find v(d10) at=9130u
meas tran ref11 find v(d11) at=4580u
meas tran wake11 find v(d11) at=9130u
meas tran ref12 find v(d12) at=4580u
meas tran wake12 find v(d12) at=9130u
meas tran ref13 find v(d13) at=4580u
meas tran wake13 find v(d13) at=9130u
* bank unit and baseline from the netlist
.endc
