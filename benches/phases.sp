phase generator timing
vdd vdda 0 {vdd}
rclk clkin clk 1k
vclk clkin 0 pulse(0 {vdd} 10u 20n 20n 25u 50u)
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.02u 0)
vr1 rst1 0 {vdd}
vr2 rst2 0 0
x1 vdda 0 clk pd rst1 rst2 phi1 phi2e phi2 phi1p strobe r1 r1b r2 r2b cdc_phases
c1 phi1 0 20f
c2 phi2e 0 20f
c3 phi2 0 100f
c4 phi1p 0 5f
c5 strobe 0 30f
c6 r1 0 10f
.tran 10n 120u
* one whole cycle from the clock rise at 60 us
.meas tran s2_open_to_strobe trig v(phi2e) val={vdd/2} td=55u fall=1 targ v(strobe) val={vdd/2} td=55u rise=1
.meas tran s2_open_to_strobe_ns param='s2_open_to_strobe*1e9'
.meas tran strobe_to_s1 trig v(strobe) val={vdd/2} td=55u rise=1 targ v(phi1) val={vdd/2} td=55u rise=1
.meas tran strobe_to_s1_ns param='strobe_to_s1*1e9'
.meas tran strobe_end_to_s2 trig v(strobe) val={vdd/2} td=80u fall=1 targ v(phi2e) val={vdd/2} td=80u rise=1
.meas tran strobe_end_to_s2_ns param='strobe_end_to_s2*1e9'
.meas tran gap_21 trig v(phi2e) val={vdd/2} td=55u fall=1 targ v(phi1) val={vdd/2} td=55u rise=1
.meas tran gap_21_ns param='gap_21*1e9'
.meas tran plate_after_s1 trig v(phi1) val={vdd/2} td=55u rise=1 targ v(phi2) val={vdd/2} td=55u fall=1
.meas tran plate_after_s1_ns param='plate_after_s1*1e9'
.meas tran exc_after_s1 trig v(phi1) val={vdd/2} td=55u rise=1 targ v(phi1p) val={vdd/2} td=55u rise=1
.meas tran exc_after_s1_ns param='exc_after_s1*1e9'
.meas tran reset_after_strobe trig v(strobe) val={vdd/2} td=55u rise=1 targ v(r1) val={vdd/2} td=55u rise=1
.meas tran reset_after_strobe_ns param='reset_after_strobe*1e9'
.meas tran gap_12 trig v(phi1) val={vdd/2} td=80u fall=1 targ v(phi2e) val={vdd/2} td=80u rise=1
.meas tran gap_12_ns param='gap_12*1e9'
.meas tran plate_after_s2 trig v(phi2e) val={vdd/2} td=80u rise=1 targ v(phi2) val={vdd/2} td=80u rise=1
.meas tran plate_after_s2_ns param='plate_after_s2*1e9'
.meas tran exc_after_s2 trig v(phi2e) val={vdd/2} td=80u rise=1 targ v(phi1p) val={vdd/2} td=80u fall=1
.meas tran exc_after_s2_ns param='exc_after_s2*1e9'
.meas tran charge integ i(vdd) from=60u to=110u
.meas tran charge_pc param='-charge*1e12'
.end
