Capacitor bank unit and baseline from the plate currents
* Drive the top plate and hold every bottom plate at ground through its own source,
* so each capacitance is read from the current in that source, wiring included.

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
x1 top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 boff 0 cdc_capbank

.control
ac lin 1 100k 100k
let w = 2 * pi * 100e3

* collect the 16 units
let units = vector(16)
let units[0] = mag(i(vb0)) / w
let units[1] = mag(i(vb1)) / w
let units[2] = mag(i(vb2)) / w
let units[3] = mag(i(vb3)) / w
let units[4] = mag(i(vb4)) / w
let units[5] = mag(i(vb5)) / w
let units[6] = mag(i(vb6)) / w
let units[7] = mag(i(vb7)) / w
let units[8] = mag(i(vb8)) / w
let units[9] = mag(i(vb9)) / w
let units[10] = mag(i(vb10)) / w
let units[11] = mag(i(vb11)) / w
let units[12] = mag(i(vb12)) / w
let units[13] = mag(i(vb13)) / w
let units[14] = mag(i(vb14)) / w
let units[15] = mag(i(vb15)) / w

* mean unit, baseline, their ratio and the worst unit about the mean
let unit = mean(units)
let baseline = mag(i(vboff)) / w
let unit_ff = unit * 1e15
let baseline_ff = baseline * 1e15
let baseline_ratio = baseline / unit
let unit_spread_pct = 100 * vecmax(abs(units - unit)) / unit
print unit_ff baseline_ff baseline_ratio unit_spread_pct
.endc
.end
