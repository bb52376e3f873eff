* First integrator

.subckt cdc_int1 VDDA VSSA IN OUT VMID IBIAS PD R RB AMP SWIN

* amplifier, input common mode at VSSA
xota VDDA VSSA VSSA IN AMP IBIAS PD cdc_ota

* integration capacitor, 8 pF, top plate on the virtual ground
xcint IN OUT sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1 MF=1 m=1

* series switch releases the output during reset
* AMP and SWIN are joined outside, so a testbench can open the loop between them.
xser VDDA VSSA SWIN OUT RB cdc_tgate

* reset to VSSA at the input and VMID at the output
xrin VDDA VSSA IN VSSA R cdc_tgate
xrout VDDA VSSA OUT VMID R cdc_tgate

* estimated wire loads
cwin IN VSSA 50f
cwout OUT VSSA 200f

.ends cdc_int1
