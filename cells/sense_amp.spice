* StrongARM sense amplifier with output latch
.subckt sense_amp bl blb saen dout vddh vddr vss

* input pair and tail
XNTAIL tail saen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low current, more gain ahead of the latch
XNINBL drain_bl bl tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset
XNINBLB drain_blb blb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XNINBL

* cross-coupled latch
XNLBL out_comp out_true drain_bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ area, its offset is barely attenuated
XNLBLB out_true out_comp drain_blb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XNLBL
XPLBL out_comp out_true vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ acts late, so small
XPLBLB out_true out_comp vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XPLBL

* reset while saen is low
XPRC out_comp saen vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, resets within the precharge phase
XPRT out_true saen vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XPRC
XPRDBL drain_bl saen vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XPRC
XPRDBLB drain_blb saen vddh vddh sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XPRC

* matched buffers
* Both latch outputs fall together before the latch regenerates. The buffers switch low, so that
* neither reacts before one side has lost. Mid-rail buffers loaded the sides unequally (3 mV at fs).
* Their pull-ups, off between reads, are on VDDR, which retention switches off.
XPBC set out_comp vddr vddh sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ weak pull-up for a low threshold
XNBC set out_comp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds set low while both sides fall
XPBT reset out_true vddr vddh sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ same as XPBC
XNBT reset out_true vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XNBC

* output driver
XPSB set_b set vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on set
XNSB set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast falling set_b
XPOUT dout set_b vddh vddh sky130_fd_pr__pfet_01v8_hvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ hvt holds DOUT low in retention, 1.8 times the standard-Vt width for the same edge
XNOUT dout reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about as strong as XPOUT

* output keeper, hvt pull-ups since DOUT holds its word through retention
XPKF dout_b dout vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNKF dout_b dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPKB dout dout_b vddh vddh sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, overdriven by XNOUT
XNKB dout dout_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, overdriven by XPOUT

.ends
