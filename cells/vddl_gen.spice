* VDDL generator
.subckt vddl_gen vref code0 code1 code2 code3 rbias vddl vddh vss
Xdac vref code0 code1 code2 code3 tap vddh vss vddl_dac
Xota tap vddl vddl vref rbias vddh vss vddl_ota

* load capacitor, 4 x 2.5 pF
Xcap0 vddl vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap2 vddl vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap3 vddl vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
.ends vddl_gen
