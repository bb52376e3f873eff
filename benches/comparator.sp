comparator decisions, delay and the weight of the two pairs
vdd vdda 0 {vdd}
vmid inn 0 0.7

* one case per strobe: pair 1 +1 mV, -1 mV, pair 2 +1 mV, -1 mV, then 2:3 weights either side of balance
vp1 inp1 0 pwl(0 0.701 50u 0.701 50.1u 0.699 100u 0.699 100.1u 0.7 200u 0.7 200.1u 0.703 300u 0.703)
vp2 inp2 0 pwl(0 0.7 100u 0.7 100.1u 0.701 150u 0.701 150.1u 0.699 200u 0.699 200.1u 0.6981 250u 0.6981 250.1u 0.6979 300u 0.6979)
vst strobe 0 pulse(0 {vdd} 20u 10n 10n 25u 50u)
x1 vdda 0 inp1 inn inp2 inn strobe comp cdc_comparator
cload comp 0 20f

* Force 0.2 ns steps for 20 ns after each strobe edge. A StrongARM regenerates in about 0.1 ns, and with
* longer steps the integration damps the growth, so the latch sits at its balance point for the whole phase.
vguide guide 0 pwl(0 0 20u 0 20.0002u 1 20.0004u 0 20.0006u 1 20.0008u 0 20.0010u 1 20.0012u 0 20.0014u 1 20.0016u 0 20.0018u 1 20.0020u 0 20.0022u 1 20.0024u 0 20.0026u 1 20.0028u 0 20.0030u 1 20.0032u 0 20.0034u 1 20.0036u 0 20.0038u 1 20.0040u 0 20.0042u 1 20.0044u 0 20.0046u 1 20.0048u 0 20.0050u 1 20.0052u 0 20.0054u 1 20.0056u 0 20.0058u 1 20.0060u 0 20.0062u 1 20.0064u 0 20.0066u 1 20.0068u 0 20.0070u 1 20.0072u 0 20.0074u 1 20.0076u 0 20.0078u 1 20.0080u 0 20.0082u 1 20.0084u 0 20.0086u 1 20.0088u 0 20.0090u 1 20.0092u 0 20.0094u 1 20.0096u 0 20.0098u 1 20.0100u 0 20.0102u 1 20.0104u 0 20.0106u 1 20.0108u 0 20.0110u 1 20.0112u 0 20.0114u 1 20.0116u 0 20.0118u 1 20.0120u 0 20.0122u 1 20.0124u 0 20.0126u 1 20.0128u 0 20.0130u 1 20.0132u 0 20.0134u 1 20.0136u 0 20.0138u 1 20.0140u 0 20.0142u 1 20.0144u 0 20.0146u 1 20.0148u 0 20.0150u 1 20.0152u 0 20.0154u 1 20.0156u 0 20.0158u 1 20.0160u 0 20.0162u 1 20.0164u 0 20.0166u 1 20.0168u 0 20.0170u 1 20.0172u 0 20.0174u 1 20.0176u 0 20.0178u 1 20.0180u 0 20.0182u 1 20.0184u 0 20.0186u 1 20.0188u 0 20.0190u 1 20.0192u 0 20.0194u 1 20.0196u 0 20.0198u 1 20.0200u 0 20.05u 0 70u 0) r=20u
rguide guide 0 1meg


.tran 100n 300u
.meas tran case1 find v(comp) at=45u
.meas tran case2 find v(comp) at=95u
.meas tran case3 find v(comp) at=145u
.meas tran case4 find v(comp) at=195u
.meas tran case5 find v(comp) at=245u
.meas tran case6 find v(comp) at=295u
.meas tran delay trig v(strobe) val={vdd/2} rise=2 targ v(comp) val={vdd/2} fall=1
.meas tran delay_ns param='delay*1e9'
.meas tran charge integ i(vdd) from=15u to=300u
.meas tran charge_pc param='-charge*1e12'
.meas tran leak avg i(vdd) from=55u to=68u
.meas tran leak_na param='-leak*1e9'
.end
