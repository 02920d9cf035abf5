* VDDL buffer amplifier
.subckt vddl_ota inp inn out vref rbias vddh vss

* retention select
Xselp rbias_b rbias vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt, little leakage at ff
Xseln rbias_b rbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* bias branch
* The NMOS source follows VREF, so the resistor sets about 2 uA and the branch needs no start-up aid.
Xbiasn biasd vref biass vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ long, off the bin edges
Xbiasr0 biass biasr1 vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasr1 biasr1 biasr2 vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasr2 biasr2 biasr3 vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasr3 biasr3 biasr4 vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasr4 biasr4 floor0 vss sky130_fd_pr__res_high_po_0p35 l=44.42
Xbiasp biasd biasd vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, low saturation voltage

* retention floor
* In retention the follower also drives about 11 MOhm of res_high_po. About 50 nA leaves 0.25 to
* 0.4 uA in the tail at tt, ss, sf and fs. A res_xhigh_po chain of that value let the macro's operating
* point settle on a false root with the chain's nodes at hundreds of volts, since that model's
* resistance falls with the voltage across it.
Xfloorsw floor0 rbias_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 kOhm against 200 kOhm
Xfloor0 floor0 floor1 vss sky130_fd_pr__res_high_po_0p35 l=2800 $ about 2.7 MOhm, four in series
Xfloor1 floor1 floor2 vss sky130_fd_pr__res_high_po_0p35 l=2800 $ about 2.7 MOhm, four in series
Xfloor2 floor2 floor3 vss sky130_fd_pr__res_high_po_0p35 l=2800 $ about 2.7 MOhm, four in series
Xfloor3 floor3 vss vss sky130_fd_pr__res_high_po_0p35 l=2800 $ about 2.7 MOhm, four in series

* leakage bias
* Two off pfet_01v8 leak as the array's cells do over the corners. Mirrored seven times into the bias diode they add about 1.1 uA to the tail at ff and under 20 nA elsewhere.
Xleak0 leakd vddh vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off, about 12 nA at ff
Xleak1 leakd vddh vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off, about 12 nA at ff
Xleaksw leakd rbias leakn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xleakpark leakd rbias vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds leakd at VDDH in active mode, hvt for its leakage in retention
Xleakdiode leakn leakn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long for matching
Xleakout0 biasd leakn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long for matching
Xleakout1 biasd leakn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long for matching
Xleakout2 biasd leakn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long for matching
Xleakout3 biasd leakn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long for matching
Xleakout4 biasd leakn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long for matching
Xleakout5 biasd leakn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long for matching
Xleakout6 biasd leakn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long for matching

* tail gate filter
* Leaving the active bias, the tail gate follows the diode through a chain of lvt nfets in triode
* (3.5 to 33 MOhm over the corners) into 9 pF, 30 to 300 us. A faster fall of the tail node reaches the
* tap through the pair's gate and the string's 1.5 MOhm, and pulls VDDL down by tens of millivolts. The switch
* shorts the chain in active mode, so the active bias returns within about 1 us. A res_xhigh_po chain
* here made the active operating point's matrix singular at its middle node.
XMbiasf0 biasd vddh biasf1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf1 biasf1 vddh biasf2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf2 biasf2 vddh biasf3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf3 biasf3 vddh biasf4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf4 biasf4 vddh biasf5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf5 biasf5 vddh biasf6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf6 biasf6 vddh biasf7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf7 biasf7 vddh biasf8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf8 biasf8 vddh biasf9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf9 biasf9 vddh biasf10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf10 biasf10 vddh biasf11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf11 biasf11 vddh biasf12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf12 biasf12 vddh biasf13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf13 biasf13 vddh biasf14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf14 biasf14 vddh biasf15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf15 biasf15 vddh biasf16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf16 biasf16 vddh biasf17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf17 biasf17 vddh biasf18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf18 biasf18 vddh biasf19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
XMbiasf19 biasf19 vddh biasg vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt triode unit, on at ss with its source near 0.9 V
Xbiasfsw biasd rbias_b biasg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against 9 pF
Xbiascap0 vddh biasg vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, 3 pF
Xbiascap1 vddh biasg vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, 3 pF
Xbiascap2 vddh biasg vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, 3 pF

* tail, six mirror units
Xtail0 tail biasg vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail1 tail biasg vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail2 tail biasg vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail3 tail biasg vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail4 tail biasg vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
Xtail5 tail biasg vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* retention feed into VDDL
* The replica leaks about 85 nA into VDDL at ff, near the dormant array's 87 to 143 nA, which a 1.5 uA tail would source only some 8 mV low. The trim puts 3.5% of the tail into VDDL. It offsets the pair's drain-voltage mismatch, which at a few hundred nA would hold VDDL 2 to 5 mV below its active level.
Xrep0 repd vddh vddh vddh sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ off, about 43 nA at ff
Xrep1 repd vddh vddh vddh sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ off, about 43 nA at ff
Xrepsw repd rbias out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xreppark repd rbias vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds repd at VDDH in active mode, hvt for its leakage in retention
Xtrim0 trimd biasd vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, about 1.8% of the tail
Xtrim1 trimd biasd vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, about 1.8% of the tail
Xtrimsw trimd rbias out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* input pair
* The pair's n-well is tied to the tail. This removes about 0.7 V of body bias and keeps the tail in saturation at code 15 and 1.62 V.
Xinp mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2.2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ weak inversion for gm, normal-slope bin
Xinn out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2.2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ weak inversion for gm, normal-slope bin

* load mirror
Xloadd mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=3.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for output resistance
Xloado out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=3.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for output resistance
.ends vddl_ota
