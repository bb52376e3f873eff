phase generator timing, with the strobe driver on its load
vdd vdda 0 {vdd}
rclk clkin clk 1k
vclk clkin 0 pulse(0 {vdd} 10u 20n 20n 25u 50u)
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.02u 0)

* Reset requests as the logic drives them through its bridge: high from power-down, low for the phase 1
* at 10 us, high for the one at 60 us (after packet 79), low again at 110 us (after packet 4). They
* move 1 ns after CLK rises, with a 1 ns edge.
.param rst_low=10.011u rst_high=60.011u rst_end=110.011u
vr1 rst1 0 pwl(0 {vdd} {rst_low} {vdd} {rst_low+1n} 0 {rst_high} 0 {rst_high+1n} {vdd} {rst_end} {vdd} {rst_end+1n} 0)
vr2 rst2 0 pwl(0 {vdd} {rst_low} {vdd} {rst_low+1n} 0 {rst_high} 0 {rst_high+1n} {vdd} {rst_end} {vdd} {rst_end+1n} 0)
x1 vdda 0 clk pd rst1 rst2 phi1 phi2e phi2 phi1p strobe r1 r1b r2 r2b cdc_phases
c1 phi1 0 20f
c2 phi2e 0 20f
c3 phi2 0 100f
c4 phi1p 0 5f
c5 strobe 0 30f

* strobe driver on its real load: three comparator tails and the two threshold plates
xsd vdda 0 strobe plateh platel strobed cdc_strobe_driver
* 10 mV apart, so no latch is left at its balance point
vin in 0 0.7
vip ip 0 0.71
xcl vdda 0 ip in ip in strobed coml cdc_comparator
xcm vdda 0 ip in ip in strobed compm cdc_comparator
xch vdda 0 ip in ip in strobed comph cdc_comparator
xkh refh plateh sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1
xkl refl platel sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1
xrefh refh 0 sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7 MF=1 m=1
xrefl refl 0 sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7 MF=1 m=1
* The VMID copies' switches hold them in the core. Without a DC path the operating point is singular.
rrefh refh 0 1g
rrefl refl 0 1g
cwsd strobed 0 50f
c6 r1 0 10f
c7 r2 0 10f
.tran 10n 120u
* one whole cycle from the clock rise at 60 us
.meas tran s2_open_to_strobe trig v(phi2e) val={vdd/2} td=55u fall=1 targ v(strobed) val={vdd/2} td=55u rise=1
.meas tran s2_open_to_strobe_ns param='s2_open_to_strobe*1e9'
.meas tran strobe_to_s1 trig v(strobed) val={vdd/2} td=55u rise=1 targ v(phi1) val={vdd/2} td=55u rise=1
.meas tran strobe_to_s1_ns param='strobe_to_s1*1e9'
.meas tran strobe_end_to_s2 trig v(strobed) val={vdd/2} td=80u fall=1 targ v(phi2e) val={vdd/2} td=80u rise=1
.meas tran strobe_end_to_s2_ns param='strobe_end_to_s2*1e9'
.meas tran gap_21 trig v(phi2e) val={vdd/2} td=55u fall=1 targ v(phi1) val={vdd/2} td=55u rise=1
.meas tran gap_21_ns param='gap_21*1e9'
.meas tran plate_after_s1 trig v(phi1) val={vdd/2} td=55u rise=1 targ v(phi2) val={vdd/2} td=55u fall=1
.meas tran plate_after_s1_ns param='plate_after_s1*1e9'
.meas tran exc_after_s1 trig v(phi1) val={vdd/2} td=55u rise=1 targ v(phi1p) val={vdd/2} td=55u rise=1
.meas tran exc_after_s1_ns param='exc_after_s1*1e9'
.meas tran reset_after_strobe trig v(strobed) val={vdd/2} td=55u rise=1 targ v(r1) val={vdd/2} td=55u rise=1
.meas tran reset_after_strobe_ns param='reset_after_strobe*1e9'
.meas tran gap_12 trig v(phi1) val={vdd/2} td=80u fall=1 targ v(phi2e) val={vdd/2} td=80u rise=1
.meas tran gap_12_ns param='gap_12*1e9'
.meas tran plate_after_s2 trig v(phi2e) val={vdd/2} td=80u rise=1 targ v(phi2) val={vdd/2} td=80u rise=1
.meas tran plate_after_s2_ns param='plate_after_s2*1e9'
.meas tran exc_after_s2 trig v(phi2e) val={vdd/2} td=80u rise=1 targ v(phi1p) val={vdd/2} td=80u fall=1
.meas tran exc_after_s2_ns param='exc_after_s2*1e9'
* threshold plates: after the copies are released, settled before the comparators decide
.meas tran s2_open_to_plate trig v(phi2e) val={vdd/2} td=55u fall=1 targ v(plateh) val={0.1*vdd} td=55u rise=1
.meas tran s2_open_to_plate_ns param='s2_open_to_plate*1e9'
.meas tran plate_settled trig v(plateh) val={0.95*vdd} td=55u rise=1 targ v(strobed) val={0.1*vdd} td=55u rise=1
.meas tran plate_settled_ns param='plate_settled*1e9'
.meas tran plate_low_settled trig v(platel) val={0.05*vdd} td=55u fall=1 targ v(strobed) val={0.1*vdd} td=55u rise=1
.meas tran plate_low_settled_ns param='plate_low_settled*1e9'
.meas tran charge integ i(vdd) from=60u to=110u
.meas tran charge_pc param='-charge*1e12'

* reset windows outside the phase 1 meant to reset, the one from 60 us, once power-down is released.
* A window counts before PHI1 rises there, and its tail after PHI1 falls is allowed until 100 ns
* after CLK falls.
bmeant meant 0 v='u(time - 60u) * u(85.13u - time)'
bfirst first 0 v='u(72.5u - time)'
bstray1 stray1 0 v='u(time - 6u) * u(v(r1) - {vdd/2}) * (1 - v(meant) * (1 - v(first) * u({vdd/2} - v(phi1))))'
bstray2 stray2 0 v='u(time - 6u) * u(v(r2) - {vdd/2}) * (1 - v(meant) * (1 - v(first) * u({vdd/2} - v(phi1))))'
.meas tran outside1 integ v(stray1) from=6u to=120u
.meas tran outside2 integ v(stray2) from=6u to=120u
* the windows that are meant, so a dead reset path cannot read as zero
.meas tran window1 trig v(r1) val={vdd/2} td=55u rise=1 targ v(r1) val={vdd/2} td=55u fall=1
.meas tran window2 trig v(r2) val={vdd/2} td=55u rise=1 targ v(r2) val={vdd/2} td=55u fall=1
.meas tran window1_us param='window1*1e6'
.meas tran window2_us param='window2*1e6'
.meas tran reset_outside_ns param='max(outside1, outside2) * 1e9 + 0 * window1 * window2'

* analog events that first use each logic output, from the CLK edge at the generator's input
.meas tran clk_to_plates trig v(clk) val={vdd/2} td=80u fall=1 targ v(phi2) val={vdd/2} td=80u rise=1
.meas tran clk_to_plates_ns param='clk_to_plates*1e9'
.meas tran clk_to_s1 trig v(clk) val={vdd/2} td=55u rise=1 targ v(phi1) val={vdd/2} td=55u rise=1
.meas tran clk_to_s1_ns param='clk_to_s1*1e9'
.meas tran clk_to_exc trig v(clk) val={vdd/2} td=55u rise=1 targ v(phi1p) val={vdd/2} td=55u rise=1
.meas tran clk_to_exc_ns param='clk_to_exc*1e9'
.end
