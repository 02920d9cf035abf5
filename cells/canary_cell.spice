* canary cell, loses a stored one first as VDDL falls

.subckt canary_half in out bit wl vcell vnw vss
Xpu out in vcell vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak against the leaker
Xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as in the bitcell
Xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the bitcell
* The leaker is a diode-connected NMOS returned to the wordline, not to VSS. It
* is off whenever the wordline is at VDDH, so reads and writes do not see it.
Xlk out out wl vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the limit and the flip current
.ends canary_half

.subckt canary_mate in out bit wl vcell vnw vss
Xpu out in vcell vnw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, raises qb as q sags
Xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as in the bitcell
Xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the bitcell
.ends canary_mate

.subckt canary_cell bl blb wl vcell vnw vss
Xleft qb q bl wl vcell vnw vss canary_half
Xright q qb blb wl vcell vnw vss canary_mate
.ends canary_cell
