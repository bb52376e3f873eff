* Four-level quantizer

.subckt cdc_quantizer VDDA VSSA VMID V1 V2 PHI2E STROBE COMPL COMPM COMPH

* Every comparator reads VMID through its own two copies, sampled in phase 2 and released with S2
* before the strobe, so the strobe kicks both inputs of a pair alike. Three comparators kick v1 and
* v2 together, so each copy carries a third of what an integrator output shows at the strobe. With
* 0.2 pF copies a converter transient showed v1 falling 13 mV and v2 19 mV more than their copies,
* which moved every threshold by about 80 mV on 2 v1 + 3 v2. At 0.12 pF both stay within 2 mV.

* strobe driver, and the plates that set the outer thresholds
xstrobe VDDA VSSA STROBE PLATEH PLATEL STROBED cdc_strobe_driver

* middle comparator
xcompm VDDA VSSA V1 REFM1 V2 REFM2 STROBED COMPM cdc_comparator
xsm1 VDDA VSSA VMID REFM1 PHI2E cdc_tgate
xsm2 VDDA VSSA VMID REFM2 PHI2E cdc_tgate
xcm1 REFM1 VSSA sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1 m=1
xcm2 REFM2 VSSA sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1 m=1

* Outer thresholds: a 1.4 x 1.4 um plate under each outer v1 copy steps by VDDA once the copy is
* released, which moves the copy by VDDA Cc / (Cref + Cc), about 57 mV. The threshold on
* 2 v1 + 3 v2 is twice that, about 1.2 unit steps of v1, and the strobe's kick on the outer copies
* widens it to about 1.4 at tt.

* upper comparator, its v1 copy lifted
xcomph VDDA VSSA V1 REFH1 V2 REFH2 STROBED COMPH cdc_comparator
xsh1 VDDA VSSA VMID REFH1 PHI2E cdc_tgate
xsh2 VDDA VSSA VMID REFH2 PHI2E cdc_tgate
xch1 REFH1 VSSA sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1 m=1
xch2 REFH2 VSSA sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1 m=1
xkh REFH1 PLATEH sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1 m=1

* lower comparator, its v1 copy lowered
xcompl VDDA VSSA V1 REFL1 V2 REFL2 STROBED COMPL cdc_comparator
xsl1 VDDA VSSA VMID REFL1 PHI2E cdc_tgate
xsl2 VDDA VSSA VMID REFL2 PHI2E cdc_tgate
xcl1 REFL1 VSSA sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1 m=1
xcl2 REFL2 VSSA sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1 m=1
xkl REFL1 PLATEL sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1 m=1

* estimated wire loads
cwstrobe STROBED VSSA 50f
cwh PLATEH VSSA 5f
cwl PLATEL VSSA 5f

.ends cdc_quantizer
