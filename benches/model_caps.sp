* Capacitances for the behavioural model
* The caller includes the models and cells first.

.include ../spice/cdc_frontend.spice
.include ../spice/cdc_int1.spice
.include ../spice/cdc_int2.spice
.include sensor.spice

vdd vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}
voff off 0 0
vmid vmid 0 0.7

* Bank on its own: drive the top plate and read each bottom plate's current
vtop top 0 dc 0 ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vb8 b8 0 0
vb9 b9 0 0
vb10 b10 0 0
vb11 b11 0 0
vb12 b12 0 0
vb13 b13 0 0
vb14 b14 0 0
vb15 b15 0 0
vboff boff 0 0
xbank top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 boff 0 cdc_capbank

* Sense node in phase 2, with the sensor and its leads, every plate held by its driver, and
* the first integrator powered down so that its amplifier holds no virtual ground
vnode vg1 0 dc 0 ac 1
xfront vref vdda 0 exc sns vg1 off on on off
+ off off off off off off off off off off off off off off off off on on cdc_frontend
xsensor exc sns cdc_sensor cx={cx}
xint1 vdda 0 vg1 v1 vmid ib1 on off on amp1 amp1 cdc_int1

* Second integrator's input node in phase 2, powered down in the same way
xint2 vdda 0 v1 v2 vmid ib2 on off on off on amp2 amp2 cdc_int2
vnode2 xint2.vg 0 dc 0 ac 1

.control
ac lin 1 1k 1k
let w = 2 * pi * 1e3
let unit0_f = mag(i(vb0)) / w
let unit1_f = mag(i(vb1)) / w
let unit2_f = mag(i(vb2)) / w
let unit3_f = mag(i(vb3)) / w
let unit4_f = mag(i(vb4)) / w
let unit5_f = mag(i(vb5)) / w
let unit6_f = mag(i(vb6)) / w
let unit7_f = mag(i(vb7)) / w
let unit8_f = mag(i(vb8)) / w
let unit9_f = mag(i(vb9)) / w
let unit10_f = mag(i(vb10)) / w
let unit11_f = mag(i(vb11)) / w
let unit12_f = mag(i(vb12)) / w
let unit13_f = mag(i(vb13)) / w
let unit14_f = mag(i(vb14)) / w
let unit15_f = mag(i(vb15)) / w
let baseline_f = mag(i(vboff)) / w
print unit0_f unit1_f unit2_f unit3_f unit4_f unit5_f unit6_f unit7_f
print unit8_f unit9_f unit10_f unit11_f unit12_f unit13_f unit14_f unit15_f baseline_f

* whole nodes, and the integrators' own capacitors
let sns_node_f = abs(imag(i(vnode))) / w
let vg2_node_f = abs(imag(i(vnode2))) / w
let cint1_f = @c.xint1.xcint.c1[capacitance]
let cs2_f = @c.xint2.xcs.c1[capacitance]
let cint2_f = @c.xint2.xcint.c1[capacitance]
print sns_node_f vg2_node_f cint1_f cs2_f cint2_f
.endc
