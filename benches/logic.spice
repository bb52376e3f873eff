* Control logic in Icarus, with its bridges

.subckt cdc_logic CLK PD START COMPL COMPM COMPH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ BASE_EN EXC_EN RST1 RST2 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 DRDY

* The comparator vector enters MSB first: COMPH is comp[2]
ain [CLK PD START COMPH COMPM COMPL] [dclk dpd dstart dcomph dcompm dcompl] from_analog
acosim [dclk dpd dstart dcomph dcompm dcompl]
+ [ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dbase dexc drst1 drst2 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddrdy] control
aout [ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dbase dexc drst1 drst2 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddrdy]
+ [SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ BASE_EN EXC_EN RST1 RST2 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY] to_analog

* Set bridge edges explicitly: the XSPICE default is 1 ns, and it is kept.
* One threshold for the inputs: between two thresholds the bridge reads X, and 0 to X to 1 is two clock edges.
.model from_analog adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cdc_ctrl.vvp"]

.ends cdc_logic
