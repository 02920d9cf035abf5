* Canary cell, loses a stored one before any ordinary cell as VDDL falls

* Side that holds the one (output q)
.subckt canary_half in out bit wl vcell vnw vss aid
Xpu1 out in vcell vnw sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold, the weakened pull-up
Xpu2 out in vcell vnw sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold, the weakened pull-up
Xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as in the bitcell
Xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the bitcell

* calibration aid, low-threshold pull-downs switched in while dormant and calibrating
Xaid0 out in source vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low node load
Xaid1 out in source vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low node load
Xaid2 out in source vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low node load
Xaid3 out in source vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low node load
Xswitch1 source aid between vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked, so it leaks little when off
Xswitch2 between aid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked, so it leaks little when off
.ends canary_half

* Side that holds the zero (output qb)
.subckt canary_mate in out bit wl vcell vnw vss aid
Xpu out in vcell vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the bitcell, for write margin
Xpd1 out in mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bitcell device, stacked
Xpd2 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bitcell device, stacked
Xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the bitcell

* calibration aid, a stack of low-threshold pull-ups switched in while dormant and calibrating
Xaid0 stack0 in vcell vnw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest pfet_01v8_lvt, stacked
Xaid1 stack1 in stack0 vnw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest pfet_01v8_lvt, stacked
Xaid2 stack2 in stack1 vnw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest pfet_01v8_lvt, stacked
Xswitch stack2 aid out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the stack above limits the current
.ends canary_mate

.subckt canary_cell bl blb wl vcell vnw vss aid
Xleft qb q bl wl vcell vnw vss aid canary_half
Xright q qb blb wl vcell vnw vss aid canary_mate
.ends canary_cell
