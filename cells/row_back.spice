* Row back circuit
.subckt row_back vcell wl vsel vwf vsvf wla vddh vddr vss

* Pull-ups of del1 and vwf, low in a dormant row, are on VDDR; det, del2
* and vsvf are high there and stay on VDDH.

* VCELL arrival detector
* The pull-up is referred to VDDH and holds det high until VCELL is within
* about one PMOS threshold of VDDH, whatever the VDDL code. The pull-down is
* enabled only while the header is on, so a dormant row draws no current here.
XMdp det vcell vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong against the pull-down, sets the trip near VDDH
XMdn det vsel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, but drives the drawn det track

* settling delay, so the last tens of millivolts of VCELL arrive before the wordline
* The delay is set by the capacitor on del1, charged through an hvt device, so
* that it is nearly the same with and without the drawn wiring and follows the
* hvt header across corners.
XMd1p del1 det vddr vddh sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ hvt, tracks the header
XMd1n del1 det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, reset edge only
XMcap vss del1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 65 fF of gate, many times the del1 track
XMd2p del2 del1 vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ reset edge only
XMd2n del2 del1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ sharpens the slow del1 edge

* feedback driver
XMfp vwf del2 vddr vddh sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ drives the 18 fF feedback wire
XMfn vwf del2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ reset edge only

* wordline-off detector, low threshold
XMsp vsvf wl vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trips with the wordline near VSS
XMsn vsvf wl vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ strong

* shared wordline-arrived line
XMwla wla wl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the shared line against its keeper
.ends row_back
