* Row back circuit
.subckt row_back vcell wl vsel vwf vsvf wla vddh vss

* VCELL arrival detector
* The pull-up is referred to VDDH and holds det high until VCELL is within
* about one PMOS threshold of VDDH, whatever the VDDL code. The pull-down is
* enabled only while the header is on, so a dormant row draws no current here.
XMdp det vcell vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, sets the trip near VDDH
XMdn det vsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long

* settling delay, so the last tens of millivolts of VCELL arrive before the wordline
XMd1p del1 det vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ short, the node's wiring gives the delay
XMd1n del1 det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, the node's wiring gives the delay
XMd2p del2 del1 vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ short, the node's wiring gives the delay
XMd2n del2 del1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, the node's wiring gives the delay

* feedback driver
XMfp vwf del2 vddh vddh sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the feedback wire back along the row
XMfn vwf del2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the feedback wire back along the row

* wordline-off detector, low threshold
XMsp vsvf wl vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trips with the wordline near VSS
XMsn vsvf wl vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ strong

* shared wordline-arrived line
XMwla wla wl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the shared line against its keeper
.ends row_back
