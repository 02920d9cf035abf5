* VDDL reference DAC, 16 taps from 0.30 to 0.70 V
.subckt vddl_dac vref code0 code1 code2 code3 tap vddh vss

* The string is built from one unit resistor of 133k, about 0.2 uA in all, so the tap ratios hold when sheet and contact resistance move apart over the corners.
* above tap 15, 18.75 units
Xtop0 vref top1 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop1 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop2 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop3 top3 top4 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop4 top4 top5 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop5 top5 top6 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop6 top6 top7 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop7 top7 top8 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop8 top8 top9 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop9 top9 top10 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop10 top10 top11 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop11 top11 top12 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop12 top12 top13 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop13 top13 top14 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop14 top14 top15 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop15 top15 top16 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop16 top16 top17 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtop17 top17 top18 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtophalf0 top18 top19 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtophalf1 top18 top19 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtopquarter0 top19 t15 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtopquarter1 top19 t15 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtopquarter2 top19 t15 vss sky130_fd_pr__res_high_po_0p35 l=133
Xtopquarter3 top19 t15 vss sky130_fd_pr__res_high_po_0p35 l=133

* tap steps
Xstep15 t15 t14 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep14 t14 t13 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep13 t13 t12 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep12 t12 t11 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep11 t11 t10 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep10 t10 t9 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep9 t9 t8 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep8 t8 t7 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep7 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep6 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep5 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep4 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep3 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep2 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=133
Xstep1 t1 t0 vss sky130_fd_pr__res_high_po_0p35 l=133

* below tap 0, 11.25 units
Xbottomquarter0 t0 bottom1 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottomquarter1 t0 bottom1 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottomquarter2 t0 bottom1 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottomquarter3 t0 bottom1 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom0 bottom1 bottom2 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom1 bottom2 bottom3 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom2 bottom3 bottom4 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom3 bottom4 bottom5 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom4 bottom5 bottom6 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom5 bottom6 bottom7 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom6 bottom7 bottom8 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom7 bottom8 bottom9 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom8 bottom9 bottom10 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom9 bottom10 bottom11 vss sky130_fd_pr__res_high_po_0p35 l=133
Xbottom10 bottom11 vss vss sky130_fd_pr__res_high_po_0p35 l=133

* code complements
Xinvp0 code0_b code0 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt against leakage at ff
Xinvn0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic
Xinvp1 code1_b code1 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt against leakage at ff
Xinvn1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic
Xinvp2 code2_b code2 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt against leakage at ff
Xinvn2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic
Xinvp3 code3_b code3 vddh vddh sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt against leakage at ff
Xinvn3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic

* select by code0
Xs0l0 sel0_0 code0_b t0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0h0 sel0_0 code0 t1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0l1 sel0_1 code0_b t2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0h1 sel0_1 code0 t3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0l2 sel0_2 code0_b t4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0h2 sel0_2 code0 t5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0l3 sel0_3 code0_b t6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0h3 sel0_3 code0 t7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0l4 sel0_4 code0_b t8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0h4 sel0_4 code0 t9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0l5 sel0_5 code0_b t10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0h5 sel0_5 code0 t11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0l6 sel0_6 code0_b t12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0h6 sel0_6 code0 t13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0l7 sel0_7 code0_b t14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs0h7 sel0_7 code0 t15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage

* select by code1
Xs1l0 sel1_0 code1_b sel0_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs1h0 sel1_0 code1 sel0_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs1l1 sel1_1 code1_b sel0_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs1h1 sel1_1 code1 sel0_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs1l2 sel1_2 code1_b sel0_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs1h2 sel1_2 code1 sel0_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs1l3 sel1_3 code1_b sel0_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs1h3 sel1_3 code1 sel0_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage

* select by code2
Xs2l0 sel2_0 code2_b sel1_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs2h0 sel2_0 code2 sel1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs2l1 sel2_1 code2_b sel1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs2h1 sel2_1 code2 sel1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage

* select by code3
Xs3l0 tap code3_b sel2_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage
Xs3h0 tap code3 sel2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to cut off-state leakage

* tap capacitor
* Without it the pair's gate ties the tap to the tail node through up to 1.5 MOhm of string, and the active phase margin falls to about 50 degrees.
Xtapcap tap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF against the pair gate's 0.28 pF, tap settling tau about 1.9 us
.ends vddl_dac
