* VDDL buffer amplifier
.subckt vddl_ota inp inn out vref vddh vss

* bias branch
* The NMOS source follows VREF, so the resistor sets about 2 uA and the branch needs no start-up aid.
Xbiasn biasd vref biass vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ long, off the bin edges
Xbiasr0 biass biasr1 vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasr1 biasr1 biasr2 vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasr2 biasr2 biasr3 vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasr3 biasr3 biasr4 vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasr4 biasr4 vss vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasp biasd biasd vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, low saturation voltage

* tail, six mirror units
Xtail0 tail biasd vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail1 tail biasd vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail2 tail biasd vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail3 tail biasd vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail4 tail biasd vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail5 tail biasd vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* input pair
* The pair's n-well is tied to the tail. This removes about 0.7 V of body bias and keeps the tail in saturation at code 15 and 1.62 V.
Xinp mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2.2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ weak inversion for gm, normal-slope bin
Xinn out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2.2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ weak inversion for gm, normal-slope bin

* load mirror
Xloadd mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=3.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for output resistance
Xloado out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=3.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for output resistance
.ends vddl_ota
