* Canary cell, loses a stored one before any ordinary cell as VDDL falls

* Side that holds the one (output q)
* A high-threshold pull-up against leaky low-threshold pull-downs, so the high node goes first
* at ss and sf. Two pull-ups and four pull-downs keep the node's currents well above the
* bitcell's for a faster flip.
.subckt canary_half in out bit wl vcell vnw vss
Xpu1 out in vcell vnw sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold
Xpu2 out in vcell vnw sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold
Xpd1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold
Xpd2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold
Xpd3 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold
Xpd4 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold
Xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the bitcell
.ends canary_half

* Side that holds the zero (output qb)
* Ordinary cells lose their data at this node at fs, ff and tt, so a leaky low-threshold
* pull-up works against a stacked pull-down. L 0.35 is the shortest pfet_01v8_lvt, and the
* stack of three sets its leakage.
.subckt canary_mate in out bit wl vcell vnw vss
Xpu1 mid1 in vcell vnw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, stacked
Xpu2 mid2 in mid1 vnw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, stacked
Xpu3 out in mid2 vnw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, stacked
Xpd1 out in mid3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bitcell device, stacked
Xpd2 mid3 in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bitcell device, stacked
Xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the bitcell
.ends canary_mate

.subckt canary_cell bl blb wl vcell vnw vss
Xleft qb q bl wl vcell vnw vss canary_half
Xright q qb blb wl vcell vnw vss canary_mate
.ends canary_cell
