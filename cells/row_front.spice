* Row front circuit
.subckt row_front dec_b vwf vsvf vsel vcell wl vddh vddr vddl vss

* A gate whose output is low in a dormant row takes its pull-up from VDDR,
* which is switched off in retention. The header gate, the VDDL switch gate
* and wlb are high in a dormant row, so their gates stay on VDDH and hold
* those levels while VDDR is off. Their inputs are then held low by NMOS.

* select
XMselp sel dec_b vddr vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two gates
XMseln sel dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* header request, held until the far wordline is low
XMupp1 up dec_b vddr vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
XMupp2 up vsvf vddr vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
XMupn1 up dec_b upmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
XMupn2 upmid vsvf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series

* break before make: hg = NAND(up, not ls), ls = NOR(up, not hg)
XMhgp1 hg up vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ turns the header off fast
XMhgp2 hg lsb vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ turns the header off fast
XMhgn1 hg up hgmid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ header gate load is about 10 fF
XMhgn2 hgmid lsb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ header gate load is about 10 fF
XMhbp hgb hg vddr vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ local inverter
XMhbn hgb hg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local inverter
XMlsp1 lsmid up vddh vddh sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series
XMlsp2 ls hgb lsmid vddh sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series
XMlsn1 ls up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ opens the VDDL switch first
XMlsn2 ls hgb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ opens the VDDL switch first
XMlbp lsb ls vddr vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ local inverter
XMlbn lsb ls vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local inverter

* select wire to the back circuit
XMvsp vsel hg vddr vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the row-long wire
XMvsn vsel hg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the row-long wire

* header and VDDL switch
XMhdr vcell hg vddh vddh sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ hvt for 0.1 nA/um off, wide so VCELL is settled before the wordline
XMvsw vcell ls vddl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, since its gate drive is only VDDH minus VDDL

* wordline release after VCELL has arrived
XMwbp1 wlb sel vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
XMwbp2 wlb vwf vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
XMwbn1 wlb sel wbmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
XMwbn2 wbmid vwf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series

* wordline driver, supplied from the row's own VCELL
XMwlp wl wlb vcell vddh sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 access gates and wire, about 30 fF
XMwln wl wlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wordline off in about 100 ps
.ends row_front
