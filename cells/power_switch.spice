* Retention power switch
.subckt power_switch rm vddr vddh vss

* Twelve fingers of pfet_01v8_hvt, 240 um in all. During a read the drop
* across them costs about 15 ps at ss; eight fingers cost 25 ps. Off, they
* leak about 30 pA per um at ff, 70 C.
XMsw0 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw1 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw2 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw3 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw4 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw5 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw6 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw7 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw8 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw9 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw10 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger
XMsw11 vddr rm vddh vddh sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger

* VDDR is pulled to VSS in retention, so every gate on it holds a defined
* low output and none of them can raise a header gate or a wordline.
XMdis vddr rm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, VDDR carries no current in retention
.ends power_switch
