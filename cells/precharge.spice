* Bitline precharge and equaliser
.subckt precharge bl blb pre_b vddh

* pull-ups
XPBL bl pre_b vddh vddh sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ write swing back within 1.5 ns at ss
XPBLB blb pre_b vddh vddh sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XPBL

* equaliser
XPEQ bl pre_b blb vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares charge between the pair

.ends
