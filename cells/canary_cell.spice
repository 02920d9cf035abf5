* canary cell, loses a stored one first as VDDL falls

.subckt canary_half in out bit wl vcell vnw vss
Xpu out in vcell vnw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, pins q to VDDL
Xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as in the bitcell
Xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the bitcell
.ends canary_half

.subckt canary_mate in out bit wl vcell vnw vss
Xpu out in vcell vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a lost one at VDDH
Xpd out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low DIBL, sets the limit
Xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the bitcell

* leaker from the bitline
* The two pfets are gated by VCELL and fed from the precharged bitline, so they
* pass tens of nanoamperes into qb while dormant and shut off once VCELL reaches
* VDDH. Their n-well is a separate island tied to the bitline, because a well at
* VCELL would forward-bias their source junction.
Xlka feed vcell bit bit sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest binned, limits the current
Xlkb out vcell feed bit sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the stack
.ends canary_mate

.subckt canary_cell bl blb wl vcell vnw vss
Xleft qb q bl wl vcell vnw vss canary_half
Xright q qb blb wl vcell vnw vss canary_mate
.ends canary_cell
