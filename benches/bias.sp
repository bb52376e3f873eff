cdc_bias operating point, kick recovery and power-down current

* supplies: the OTA loads draw from their own source so that the cell's current stands alone
vdd vdda 0 {vdd}
vload vl 0 {vdd}
vpd pdr 0 pwl(0 {vdd} 5u {vdd} 5.1u 0 200u 0 200.1u {vdd})
rpd pdr pd 1k

* cell and its loads
x1 vdda 0 pd i1 i2 vmid cdc_bias
vi1 ib1 i1 0
vi2 ib2 i2 0
xl1 ib1 ib1 vl vl sky130_fd_pr__pfet_01v8 w=2 l=2
xl2 ib2 ib2 vl vl sky130_fd_pr__pfet_01v8 w=1 l=2
xcd vmid 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=71 mf=1 m=1

* integrator reset kicks: 8 pF precharged 0.9 V above VMID at 100 us, 0.9 V below at 150 us
bup pup 0 v=v(vmid)+0.9
bdn pdn 0 v=v(vmid)-0.9
cup kup 0 8p
cdn kdn 0 8p
vcu cu 0 pwl(0 0 99.9u 0 100u 1 130u 1 130.1u 0)
vcd cd 0 pwl(0 0 149.9u 0 150u 1 180u 1 180.1u 0)
sup kup vmid cu 0 sreset
spu kup pup cu 0 scharge
sdn kdn vmid cd 0 sreset
spd kdn pdn cd 0 scharge
.model sreset sw vt=0.5 vh=0 ron=1k roff=1e12
.model scharge sw vt=0.5 vh=0 ron=1e12 roff=1k

.save v(vmid) i(vdd) i(vload) i(vi1) i(vi2)
.option method=gear
.tran 0.1u 300u

.control
run

* operating point before the kicks
meas tran vmid_v avg v(vmid) from=90u to=99u
meas tran ibias1_a avg i(vi1) from=90u to=99u
meas tran ibias2_a avg i(vi2) from=90u to=99u
meas tran iq_a avg i(vdd) from=90u to=99u

* power-down current of the cell and of its mirror outputs
meas tran pdcell_a avg i(vdd) from=260u to=300u
meas tran pdload_a avg i(vload) from=260u to=300u

* find the last sample outside 5 mV in each kick window
let err = abs(v(vmid) - vmid_v)
let kick_start = vector(2)
let kick_start[0] = 100u
let kick_start[1] = 150u
let settle = vector(2)
let n = 0
while n < 2
  let tk = kick_start[n]
  let tlast = tk + 30u
  let k = length(time) - 1
  while k > 0
    if time[k] <= tk
      break
    end
    if time[k] < tk + 30u
      if err[k] > 5m
        let tlast = time[k]
        break
      end
    end
    let k = k - 1
  end
  let settle[n] = (tlast - tk) * 1e6
  let n = n + 1
end

let ibias1_na = ibias1_a * 1e9
let ibias2_na = ibias2_a * 1e9
let iq_na = -iq_a * 1e9
let pd_na = -(pdcell_a + pdload_a) * 1e9
let kick_up_us = settle[0]
let kick_down_us = settle[1]
let kick_settle_us = vecmax(settle)
echo "vmid_v = $&vmid_v"
echo "ibias1_na = $&ibias1_na"
echo "ibias2_na = $&ibias2_na"
echo "iq_na = $&iq_na"
echo "pd_na = $&pd_na"
echo "kick_up_us = $&kick_up_us"
echo "kick_down_us = $&kick_down_us"
echo "kick_settle_us = $&kick_settle_us"
.endc
.end
