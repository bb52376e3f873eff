* Four-level quantizer

.subckt cdc_quantizer VDDA VSSA VMID V1 V2 PHI2E STROBE COMPL COMPM COMPH

* Every comparator reads VMID through its own two copies, sampled in phase 2 and released with S2
* before the strobe, so the strobe kicks both inputs of a pair alike. Three comparators kick v1 and
* v2 together, and one kicks each copy.

* strobe driver, and the plates that set the outer thresholds
xstrobe VDDA VSSA STROBE PLATEH PLATEL STROBED cdc_strobe_driver

* Load each output with 2 pF of MIM. An output alone presents about 0.37 pF of gate and wiring,
* which does not follow the MIM corner as the copies do. In a converter transient its kick then
* differed from its copies' by about 10 %, one way at ss_cold and the other at ff_hot.
xload1 V1 VSSA sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xload2 V2 VSSA sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* Each copy is 0.79 pF, a third of the 2.4 pF that its output presents at the strobe, so the copy
* and its output fall alike (about 16 mV on v1 at tt). The charge that the copy's switch leaves on
* it when S2 opens, about -0.2 mV, moves the middle threshold by about -1 mV.

* middle comparator
xcompm VDDA VSSA V1 REFM1 V2 REFM2 STROBED COMPM cdc_comparator
xsm1 VDDA VSSA VMID REFM1 PHI2E cdc_tgate
xsm2 VDDA VSSA VMID REFM2 PHI2E cdc_tgate
xcm1 REFM1 VSSA sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7 MF=1 m=1
xcm2 REFM2 VSSA sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7 MF=1 m=1

* Outer thresholds: a 3.8 x 3.8 um plate under each outer v1 copy steps by VDDA once the copy is
* released, which moves the copy by VDDA Cc / (Cref + Cc), about 68 mV. The threshold on
* 2 v1 + 3 v2 is twice that, about 1.5 unit steps of v1 at tt.

* upper comparator, its v1 copy lifted
xcomph VDDA VSSA V1 REFH1 V2 REFH2 STROBED COMPH cdc_comparator
xsh1 VDDA VSSA VMID REFH1 PHI2E cdc_tgate
xsh2 VDDA VSSA VMID REFH2 PHI2E cdc_tgate
xch1 REFH1 VSSA sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7 MF=1 m=1
xch2 REFH2 VSSA sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7 MF=1 m=1
xkh REFH1 PLATEH sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1

* lower comparator, its v1 copy lowered
xcompl VDDA VSSA V1 REFL1 V2 REFL2 STROBED COMPL cdc_comparator
xsl1 VDDA VSSA VMID REFL1 PHI2E cdc_tgate
xsl2 VDDA VSSA VMID REFL2 PHI2E cdc_tgate
xcl1 REFL1 VSSA sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7 MF=1 m=1
xcl2 REFL2 VSSA sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7 MF=1 m=1
xkl REFL1 PLATEL sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1

* estimated wire loads
cwstrobe STROBED VSSA 50f
cwh PLATEH VSSA 5f
cwl PLATEL VSSA 5f

.ends cdc_quantizer
