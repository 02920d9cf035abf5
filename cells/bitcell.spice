* 6T bitcell of the hagstone-sram array

.subckt half_cell in out bit wl vcell vnw vss
* pull-up, minimum length for write margin
Xpu out in vcell vnw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down, L 0.3 for subthreshold drive, W for read beta
Xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* access, long for leakage and read stability
Xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends half_cell

.subckt bitcell bl blb wl vcell vnw vss
Xleft qb q bl wl vcell vnw vss half_cell
Xright q qb blb wl vcell vnw vss half_cell
.ends bitcell
