* Control: input registers, access window, sense enable, write and precharge
.subckt control clk cen we canary cal ret code0 code1 code2 code3 a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 wla ra0 ra1 ra2 ra3 rcanary rdin0 rdin1 rdin2 rdin3 rdin4 rdin5 rdin6 rdin7 rdin8 rdin9 rdin10 rdin11 rdin12 rdin13 rdin14 rdin15 en pre_b wen saen rm rbias vddh vss

* input registers
Xregcen clk cen vss vss vddh vddh rcen sky130_fd_sc_hd__dfxtp_1
Xregwe clk we vss vss vddh vddh rwe sky130_fd_sc_hd__dfxtp_1
Xregcanary clk canary vss vss vddh vddh rcanary sky130_fd_sc_hd__dfxtp_1
Xrega0 clk a0 vss vss vddh vddh ra0 sky130_fd_sc_hd__dfxtp_1
Xrega1 clk a1 vss vss vddh vddh ra1 sky130_fd_sc_hd__dfxtp_1
Xrega2 clk a2 vss vss vddh vddh ra2 sky130_fd_sc_hd__dfxtp_1
Xrega3 clk a3 vss vss vddh vddh ra3 sky130_fd_sc_hd__dfxtp_1
Xregdin0 clk din0 vss vss vddh vddh rdin0 sky130_fd_sc_hd__dfxtp_1
Xregdin1 clk din1 vss vss vddh vddh rdin1 sky130_fd_sc_hd__dfxtp_1
Xregdin2 clk din2 vss vss vddh vddh rdin2 sky130_fd_sc_hd__dfxtp_1
Xregdin3 clk din3 vss vss vddh vddh rdin3 sky130_fd_sc_hd__dfxtp_1
Xregdin4 clk din4 vss vss vddh vddh rdin4 sky130_fd_sc_hd__dfxtp_1
Xregdin5 clk din5 vss vss vddh vddh rdin5 sky130_fd_sc_hd__dfxtp_1
Xregdin6 clk din6 vss vss vddh vddh rdin6 sky130_fd_sc_hd__dfxtp_1
Xregdin7 clk din7 vss vss vddh vddh rdin7 sky130_fd_sc_hd__dfxtp_1
Xregdin8 clk din8 vss vss vddh vddh rdin8 sky130_fd_sc_hd__dfxtp_1
Xregdin9 clk din9 vss vss vddh vddh rdin9 sky130_fd_sc_hd__dfxtp_1
Xregdin10 clk din10 vss vss vddh vddh rdin10 sky130_fd_sc_hd__dfxtp_1
Xregdin11 clk din11 vss vss vddh vddh rdin11 sky130_fd_sc_hd__dfxtp_1
Xregdin12 clk din12 vss vss vddh vddh rdin12 sky130_fd_sc_hd__dfxtp_1
Xregdin13 clk din13 vss vss vddh vddh rdin13 sky130_fd_sc_hd__dfxtp_1
Xregdin14 clk din14 vss vss vddh vddh rdin14 sky130_fd_sc_hd__dfxtp_1
Xregdin15 clk din15 vss vss vddh vddh rdin15 sky130_fd_sc_hd__dfxtp_1

* access window
* The window opens after a delayed copy of the clock so that the registered
* address has settled in the predecoder, and closes with the clock itself.
Xclkdelay clk vss vss vddh vddh clk_delayed sky130_fd_sc_hd__clkdlybuf4s50_1
Xwindow rcen clk clk_delayed vss vss vddh vddh en sky130_fd_sc_hd__and3b_1

* wordline-arrived line, pulled up between accesses and kept during one
* The pull-up is weaker than a row's pull-down, so the line stays low until the
* far end of the last wordline is off.
XMwlapu wla en vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ loses to one row pull-down
XMwlakeep wla wla_b vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, weak
Xwlainv wla vss vss vddh vddh wla_b sky130_fd_sc_hd__inv_1

* sense enable after the wordline has arrived, reads only
Xarrived wla_b vss vss vddh vddh arrived_delayed sky130_fd_sc_hd__dlygate4sd3_1
Xsensegate rwe en arrived_delayed vss vss vddh vddh saen_gate sky130_fd_sc_hd__and3b_1
Xsensebuf saen_gate vss vss vddh vddh saen sky130_fd_sc_hd__buf_8

* write enable for the whole window
Xwritegate en rwe vss vss vddh vddh wen_gate sky130_fd_sc_hd__and2_1
Xwritebuf wen_gate vss vss vddh vddh wen sky130_fd_sc_hd__buf_8

* precharge once the window is closed and every wordline is off
Xprechargegate en wla vss vss vddh vddh pre_b_gate sky130_fd_sc_hd__nand2b_1
Xprechargebuf pre_b_gate vss vss vddh vddh pre_b sky130_fd_sc_hd__buf_8

* retention
* The macro is idle when CEN is high at the pin and at the last clock edge
* and every wordline is off, so entering retention never cuts an access
* short, and CEN falling ends it at once. RET is ignored while CAL is high.
* During the canary search (CAL high, code below 15) the idle macro runs
* the generator at its retention bias, so the search sees the VDDL that
* retention gives. Code 15's wait follows the power-up settling and stays at
* the active bias.
Xidle cen rcen wla vss vss vddh vddh idle sky130_fd_sc_hd__and3_1
Xretok cal ret vss vss vddh vddh ret_ok sky130_fd_sc_hd__and2b_1
Xcodetop code0 code1 code2 code3 vss vss vddh vddh code_top sky130_fd_sc_hd__and4_1
Xsearch code_top cal vss vss vddh vddh searching sky130_fd_sc_hd__and2b_1
Xrmgate idle ret_ok vss vss vddh vddh rm_gate sky130_fd_sc_hd__and2_1
Xrmbuf rm_gate vss vss vddh vddh rm sky130_fd_sc_hd__buf_16
Xbias ret_ok searching idle vss vss vddh vddh rbias sky130_fd_sc_hd__o21a_1
.ends control
