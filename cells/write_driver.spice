* Bitline write driver
.subckt write_driver bl blb din wen vddh vss

* data complement
XPINV din_b din vddh vddh sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, off whenever din is high, din settles long before the write
XNINV din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XPINV

* pull-down stacks
XNDBL bl din_b stack_bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 fF below 0.1 V in 0.4 ns at ss
XNWBL stack_bl wen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNDBL
XNDBLB blb din stack_blb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNDBL
XNWBLB stack_blb wen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNDBL

.ends
