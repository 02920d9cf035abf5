hagstone-sram calibration from power-up, controller RTL in d_cosim

* supplies and reference
Vddh vddh 0 {vdd}
Vss vss 0 0
Vref vref_source 0 1.2
Rref vref_source vref 1k

* 1 MHz clock through a kit inverter, rising edges at 0.5 us plus whole microseconds
* The clock is a PWL written by the bench, because a PULSE source can lose the breakpoint at
* the end of an edge and step over it.
$CLOCK
Xclkinv clk_source vss vss vddh vddh clk sky130_fd_sc_hd__inv_2

* reset released between two clock edges
Vrst rst_source 0 pwl(0 0 2u 0 2.0001u {vdd})

* controller
* The controller's clock is taken 300 ps after the macro's, which stands in for the
* clock-to-output delay of its registers, so the macro's input registers keep their hold time.
Aclkin [clk] [dclk] clock_bridge
Ain [rst_source dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] [drst_n ddout15 ddout14 ddout13 ddout12 ddout11 ddout10 ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0] input_bridge
* Both thresholds are 0.9 V, so an edge never passes through an unknown level,
* which Icarus would take as a second clock edge.
.model clock_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=300p fall_delay=300p
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

Acontroller [dclk drst_n ddout15 ddout14 ddout13 ddout12 ddout11 ddout10 ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0]
+ [dcode3 dcode2 dcode1 dcode0 dcen dwe dcanary da3 da2 da1 da0 ddin15 ddin14 ddin13 ddin12 ddin11 ddin10 ddin9 ddin8 ddin7 ddin6 ddin5 ddin4 ddin3 ddin2 ddin1 ddin0 dcal dlocked derror dflip dflip3 dflip2 dflip1 dflip0] cal_logic
* ngspice lowercases sim_args, so the compiled controller is named relative to
* the run folder, into which the bench copies it.
.model cal_logic d_cosim simulation="ivlng" sim_args=["cal_bench.vvp"]

* requests to the macro, 100 ps edges through 1 kOhm
Arequest [dcode3 dcode2 dcode1 dcode0 dcen dwe dcanary da3 da2 da1 da0 ddin15 ddin14 ddin13 ddin12 ddin11 ddin10 ddin9 ddin8 ddin7 ddin6 ddin5 ddin4 ddin3 ddin2 ddin1 ddin0 dcal]
+ [s_code3 s_code2 s_code1 s_code0 s_cen s_we s_canary s_a3 s_a2 s_a1 s_a0 s_din15 s_din14 s_din13 s_din12 s_din11 s_din10 s_din9 s_din8 s_din7 s_din6 s_din5 s_din4 s_din3 s_din2 s_din1 s_din0 s_cal] request_bridge
.model request_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Rcode3 s_code3 code3 1k
Rcode2 s_code2 code2 1k
Rcode1 s_code1 code1 1k
Rcode0 s_code0 code0 1k
Rcen s_cen cen 1k
Rwe s_we we 1k
Rcanary s_canary canary 1k
Ra3 s_a3 a3 1k
Ra2 s_a2 a2 1k
Ra1 s_a1 a1 1k
Ra0 s_a0 a0 1k
Rdin15 s_din15 din15 1k
Rdin14 s_din14 din14 1k
Rdin13 s_din13 din13 1k
Rdin12 s_din12 din12 1k
Rdin11 s_din11 din11 1k
Rdin10 s_din10 din10 1k
Rdin9 s_din9 din9 1k
Rdin8 s_din8 din8 1k
Rdin7 s_din7 din7 1k
Rdin6 s_din6 din6 1k
Rdin5 s_din5 din5 1k
Rdin4 s_din4 din4 1k
Rdin3 s_din3 din3 1k
Rdin2 s_din2 din2 1k
Rdin1 s_din1 din1 1k
Rdin0 s_din0 din0 1k
Rcal s_cal cal 1k

* monitors of the digital outputs, 0 or 1 V
Amonitor [dlocked derror dflip dflip3 dflip2 dflip1 dflip0 dcode3 dcode2 dcode1 dcode0]
+ [m_locked m_error m_flip m_flip3 m_flip2 m_flip1 m_flip0 m_code3 m_code2 m_code1 m_code0] monitor_bridge
.model monitor_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
Rmlocked m_locked vss 100k
Rmerror m_error vss 100k
Rmflip m_flip vss 100k
Rmflip3 m_flip3 vss 100k
Rmflip2 m_flip2 vss 100k
Rmflip1 m_flip1 vss 100k
Rmflip0 m_flip0 vss 100k
Rmcode3 m_code3 vss 100k
Rmcode2 m_code2 vss 100k
Rmcode1 m_code1 vss 100k
Rmcode0 m_code0 vss 100k

* control and decoder
Xcontrol clk cen we canary cal ret code0 code1 code2 code3 a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 wla ra0 ra1 ra2 ra3 rcanary rdin0 rdin1 rdin2 rdin3 rdin4 rdin5 rdin6 rdin7 rdin8 rdin9 rdin10 rdin11 rdin12 rdin13 rdin14 rdin15 en pre_b wen saen rm rbias vddh vss control
Xswitch rm vddr vddh vss power_switch

* RET high from power-up: the macro ignores it while CAL is high and enters
* retention once the controller has locked.
Rret ret vddh 10k
Xdecoder ra0 ra1 ra2 ra3 rcanary en dec_b0 dec_b1 dec_b2 dec_b3 dec_b4 dec_b5 dec_b6 dec_b7 dec_b8 dec_b9 dec_b10 dec_b11 dec_b12 dec_b13 dec_b14 dec_b15 dec_bc vddh vddr vss decoder

* unused row selects, one gate load each
Cdec1 dec_b1 vss 2f
Cdec2 dec_b2 vss 2f
Cdec3 dec_b3 vss 2f
Cdec4 dec_b4 vss 2f
Cdec5 dec_b5 vss 2f
Cdec6 dec_b6 vss 2f
Cdec7 dec_b7 vss 2f
Cdec8 dec_b8 vss 2f
Cdec9 dec_b9 vss 2f
Cdec10 dec_b10 vss 2f
Cdec11 dec_b11 vss 2f
Cdec12 dec_b12 vss 2f
Cdec13 dec_b13 vss 2f
Cdec14 dec_b14 vss 2f
Cdec15 dec_b15 vss 2f

* canary row and row 0
Xrow0 dec_b0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wla vddh vddr vddl vss sram_row
Xcanary dec_bc cal bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wla vddh vddr vddl vss canary_row
Cwla wla vss 15f

* columns
Xprecharge0 bl0 blb0 pre_b vddh precharge
Xwrite0 bl0 blb0 rdin0 wen vddh vss write_driver
Xsense0 bl0 blb0 saen dout0 vddh vddr vss sense_amp
Cbl0 bl0 vss 10f
Cblb0 blb0 vss 10f
Cdout0 dout0 vss 15f
Xprecharge1 bl1 blb1 pre_b vddh precharge
Xwrite1 bl1 blb1 rdin1 wen vddh vss write_driver
Xsense1 bl1 blb1 saen dout1 vddh vddr vss sense_amp
Cbl1 bl1 vss 10f
Cblb1 blb1 vss 10f
Cdout1 dout1 vss 15f
Xprecharge2 bl2 blb2 pre_b vddh precharge
Xwrite2 bl2 blb2 rdin2 wen vddh vss write_driver
Xsense2 bl2 blb2 saen dout2 vddh vddr vss sense_amp
Cbl2 bl2 vss 10f
Cblb2 blb2 vss 10f
Cdout2 dout2 vss 15f
Xprecharge3 bl3 blb3 pre_b vddh precharge
Xwrite3 bl3 blb3 rdin3 wen vddh vss write_driver
Xsense3 bl3 blb3 saen dout3 vddh vddr vss sense_amp
Cbl3 bl3 vss 10f
Cblb3 blb3 vss 10f
Cdout3 dout3 vss 15f
Xprecharge4 bl4 blb4 pre_b vddh precharge
Xwrite4 bl4 blb4 rdin4 wen vddh vss write_driver
Xsense4 bl4 blb4 saen dout4 vddh vddr vss sense_amp
Cbl4 bl4 vss 10f
Cblb4 blb4 vss 10f
Cdout4 dout4 vss 15f
Xprecharge5 bl5 blb5 pre_b vddh precharge
Xwrite5 bl5 blb5 rdin5 wen vddh vss write_driver
Xsense5 bl5 blb5 saen dout5 vddh vddr vss sense_amp
Cbl5 bl5 vss 10f
Cblb5 blb5 vss 10f
Cdout5 dout5 vss 15f
Xprecharge6 bl6 blb6 pre_b vddh precharge
Xwrite6 bl6 blb6 rdin6 wen vddh vss write_driver
Xsense6 bl6 blb6 saen dout6 vddh vddr vss sense_amp
Cbl6 bl6 vss 10f
Cblb6 blb6 vss 10f
Cdout6 dout6 vss 15f
Xprecharge7 bl7 blb7 pre_b vddh precharge
Xwrite7 bl7 blb7 rdin7 wen vddh vss write_driver
Xsense7 bl7 blb7 saen dout7 vddh vddr vss sense_amp
Cbl7 bl7 vss 10f
Cblb7 blb7 vss 10f
Cdout7 dout7 vss 15f
Xprecharge8 bl8 blb8 pre_b vddh precharge
Xwrite8 bl8 blb8 rdin8 wen vddh vss write_driver
Xsense8 bl8 blb8 saen dout8 vddh vddr vss sense_amp
Cbl8 bl8 vss 10f
Cblb8 blb8 vss 10f
Cdout8 dout8 vss 15f
Xprecharge9 bl9 blb9 pre_b vddh precharge
Xwrite9 bl9 blb9 rdin9 wen vddh vss write_driver
Xsense9 bl9 blb9 saen dout9 vddh vddr vss sense_amp
Cbl9 bl9 vss 10f
Cblb9 blb9 vss 10f
Cdout9 dout9 vss 15f
Xprecharge10 bl10 blb10 pre_b vddh precharge
Xwrite10 bl10 blb10 rdin10 wen vddh vss write_driver
Xsense10 bl10 blb10 saen dout10 vddh vddr vss sense_amp
Cbl10 bl10 vss 10f
Cblb10 blb10 vss 10f
Cdout10 dout10 vss 15f
Xprecharge11 bl11 blb11 pre_b vddh precharge
Xwrite11 bl11 blb11 rdin11 wen vddh vss write_driver
Xsense11 bl11 blb11 saen dout11 vddh vddr vss sense_amp
Cbl11 bl11 vss 10f
Cblb11 blb11 vss 10f
Cdout11 dout11 vss 15f
Xprecharge12 bl12 blb12 pre_b vddh precharge
Xwrite12 bl12 blb12 rdin12 wen vddh vss write_driver
Xsense12 bl12 blb12 saen dout12 vddh vddr vss sense_amp
Cbl12 bl12 vss 10f
Cblb12 blb12 vss 10f
Cdout12 dout12 vss 15f
Xprecharge13 bl13 blb13 pre_b vddh precharge
Xwrite13 bl13 blb13 rdin13 wen vddh vss write_driver
Xsense13 bl13 blb13 saen dout13 vddh vddr vss sense_amp
Cbl13 bl13 vss 10f
Cblb13 blb13 vss 10f
Cdout13 dout13 vss 15f
Xprecharge14 bl14 blb14 pre_b vddh precharge
Xwrite14 bl14 blb14 rdin14 wen vddh vss write_driver
Xsense14 bl14 blb14 saen dout14 vddh vddr vss sense_amp
Cbl14 bl14 vss 10f
Cblb14 blb14 vss 10f
Cdout14 dout14 vss 15f
Xprecharge15 bl15 blb15 pre_b vddh precharge
Xwrite15 bl15 blb15 rdin15 wen vddh vss write_driver
Xsense15 bl15 blb15 saen dout15 vddh vddr vss sense_amp
Cbl15 bl15 vss 10f
Cblb15 blb15 vss 10f
Cdout15 dout15 vss 15f

* VDDL generator
Xgenerator vref code0 code1 code2 code3 rbias vddl vddh vss vddl_gen

* cells start holding zero, since a symmetric cell is metastable at DC
.ic v(xrow0.xcell0.q)=0 v(xrow0.xcell0.qb)=0.7
.ic v(xrow0.xcell1.q)=0 v(xrow0.xcell1.qb)=0.7
.ic v(xrow0.xcell2.q)=0 v(xrow0.xcell2.qb)=0.7
.ic v(xrow0.xcell3.q)=0 v(xrow0.xcell3.qb)=0.7
.ic v(xrow0.xcell4.q)=0 v(xrow0.xcell4.qb)=0.7
.ic v(xrow0.xcell5.q)=0 v(xrow0.xcell5.qb)=0.7
.ic v(xrow0.xcell6.q)=0 v(xrow0.xcell6.qb)=0.7
.ic v(xrow0.xcell7.q)=0 v(xrow0.xcell7.qb)=0.7
.ic v(xrow0.xcell8.q)=0 v(xrow0.xcell8.qb)=0.7
.ic v(xrow0.xcell9.q)=0 v(xrow0.xcell9.qb)=0.7
.ic v(xrow0.xcell10.q)=0 v(xrow0.xcell10.qb)=0.7
.ic v(xrow0.xcell11.q)=0 v(xrow0.xcell11.qb)=0.7
.ic v(xrow0.xcell12.q)=0 v(xrow0.xcell12.qb)=0.7
.ic v(xrow0.xcell13.q)=0 v(xrow0.xcell13.qb)=0.7
.ic v(xrow0.xcell14.q)=0 v(xrow0.xcell14.qb)=0.7
.ic v(xrow0.xcell15.q)=0 v(xrow0.xcell15.qb)=0.7
.ic v(xcanary.xcell0.q)=0 v(xcanary.xcell0.qb)=0.7
.ic v(xcanary.xcell1.q)=0 v(xcanary.xcell1.qb)=0.7
.ic v(xcanary.xcell2.q)=0 v(xcanary.xcell2.qb)=0.7
.ic v(xcanary.xcell3.q)=0 v(xcanary.xcell3.qb)=0.7
.ic v(xcanary.xcell4.q)=0 v(xcanary.xcell4.qb)=0.7
.ic v(xcanary.xcell5.q)=0 v(xcanary.xcell5.qb)=0.7
.ic v(xcanary.xcell6.q)=0 v(xcanary.xcell6.qb)=0.7
.ic v(xcanary.xcell7.q)=0 v(xcanary.xcell7.qb)=0.7
.ic v(xcanary.xcell8.q)=0 v(xcanary.xcell8.qb)=0.7
.ic v(xcanary.xcell9.q)=0 v(xcanary.xcell9.qb)=0.7
.ic v(xcanary.xcell10.q)=0 v(xcanary.xcell10.qb)=0.7
.ic v(xcanary.xcell11.q)=0 v(xcanary.xcell11.qb)=0.7
.ic v(xcanary.xcell12.q)=0 v(xcanary.xcell12.qb)=0.7
.ic v(xcanary.xcell13.q)=0 v(xcanary.xcell13.qb)=0.7
.ic v(xcanary.xcell14.q)=0 v(xcanary.xcell14.qb)=0.7
.ic v(xcanary.xcell15.q)=0 v(xcanary.xcell15.qb)=0.7

* While calibrating, the canary's aid carries about a nanoampere a cell near its limit, so
* gmin and abstol sit 1000 times below that. Going lower slows every time point.
* Bypass left the lock, the lock cycles and the flip code unchanged at ff and fs, where the
* canary flips, and saves a sixth of the run.
.option klu gmin=1e-14 abstol=1e-13 bypass=1
.save v(vddl) v(dout0) v(vddr) v(xcanary.xcell0.q) v(xcanary.xcell0.qb) v(m_locked) v(m_error) v(m_flip) v(m_flip3) v(m_flip2) v(m_flip1) v(m_flip0) v(m_code3) v(m_code2) v(m_code1) v(m_code0) v(clk) v(cen) v(en) v(cal)
.tran 10n $STOP 0 500n

* The bench ends the run a few cycles after the lock that its own canary search predicts, with
* two codes to spare, or four cycles after the lock at code 0 when the search finds no flip. A
* lock later than that leaves the figures unmeasured, so the run fails.
.control
run
let last = length(time) - 1
let t_end = time[last]
meas tran t_locked when v(m_locked)=0.5 rise=1
let lock_cycles = floor((t_locked - 2u) / 1u) + 1
let locked = v(m_locked)[last] gt 0.5
let cal_error = v(m_error)[last] gt 0.5
let locked_code = 8 * (v(m_code3)[last] gt 0.5) + 4 * (v(m_code2)[last] gt 0.5) + 2 * (v(m_code1)[last] gt 0.5) + (v(m_code0)[last] gt 0.5)
let seen = v(m_flip)[last] gt 0.5
let flip_code = seen * (8 * (v(m_flip3)[last] gt 0.5) + 4 * (v(m_flip2)[last] gt 0.5) + 2 * (v(m_flip1)[last] gt 0.5) + (v(m_flip0)[last] gt 0.5) + 1) - 1
let t_from = t_end - 2u
meas tran vddl_locked avg v(vddl) from=$&t_from to=$&t_end
let t_last = t_end - 1u
meas tran vddl_lowest min v(vddl) from=$&t_last to=$&t_end
print lock_cycles locked cal_error locked_code flip_code vddl_locked vddl_lowest t_end
wrdata access v(clk) v(cen) v(en) v(cal)
wrdata search v(vddl) v(xcanary.xcell0.q) v(xcanary.xcell0.qb) v(m_code3) v(m_code2) v(m_code1) v(m_code0) v(m_locked)
.endc
.end
