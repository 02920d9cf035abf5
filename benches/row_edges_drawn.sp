row_edges on the drawn row alone: sram_row between kit devices, codes 15 and 0
.include cells/sram_row.spice
.param code=15
.param vddl_code={0.3 + code * 0.4 / 15}
.option klu reltol=1e-4

* bitline load, precharge pair and equaliser as in the columns
.subckt bitline_load bl blb pre_b vddh
XPBL bl pre_b vddh vddh sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPBLB blb pre_b vddh vddh sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPEQ bl pre_b blb vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbl bl 0 60f
Cblb blb 0 60f
.ends bitline_load

Vvddh vddh 0 {vdd}

* VDDL as the generator presents it: its 12 kOhm closed-loop output and 10 pF
* Kind analog judges the row only with drawn or kit parts around it, so the
* schematic generator is replaced here. The macro's row_edges keeps it.
Vvddl vddl_source 0 {vddl_code}
Rvddl vddl_source vddl 12k
Xcap0 vddl 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap1 vddl 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap2 vddl 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap3 vddl 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* select, 20 to 40 ns, through a kit inverter of about the decoder's drive
Vselect select_in 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
Xselect select_in 0 0 vddh vddh dec_b sky130_fd_sc_hd__inv_2

* row under test
* VDDR is tied to VDDH. The power switch is a schematic cell, which this
* bench may not hold; the macro's row_edges reads the row through it.
Xrow dec_b bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wla vddh vddh vddl 0 sram_row
Rwla vddh wla 100k
Cwla wla 0 15f

* precharge off from just before the select until the wordline is off
Vprecharge precharge_in 0 pwl(0 {vdd} 19.5n {vdd} 19.6n 0 45n 0 45.1n {vdd})
Xprecharge_driver precharge_in 0 0 vddh vddh pre_b sky130_fd_sc_hd__inv_4
Xload0 bl0 blb0 pre_b vddh bitline_load
Xload1 bl1 blb1 pre_b vddh bitline_load
Xload2 bl2 blb2 pre_b vddh bitline_load
Xload3 bl3 blb3 pre_b vddh bitline_load
Xload4 bl4 blb4 pre_b vddh bitline_load
Xload5 bl5 blb5 pre_b vddh bitline_load
Xload6 bl6 blb6 pre_b vddh bitline_load
Xload7 bl7 blb7 pre_b vddh bitline_load
Xload8 bl8 blb8 pre_b vddh bitline_load
Xload9 bl9 blb9 pre_b vddh bitline_load
Xload10 bl10 blb10 pre_b vddh bitline_load
Xload11 bl11 blb11 pre_b vddh bitline_load
Xload12 bl12 blb12 pre_b vddh bitline_load
Xload13 bl13 blb13 pre_b vddh bitline_load
Xload14 bl14 blb14 pre_b vddh bitline_load
Xload15 bl15 blb15 pre_b vddh bitline_load

* stored data, checkerboard
.ic v(xrow.xcell0.q)=0.0 v(xrow.xcell0.qb)=0.3
.ic v(xrow.xcell1.q)=0.3 v(xrow.xcell1.qb)=0.0
.ic v(xrow.xcell2.q)=0.0 v(xrow.xcell2.qb)=0.3
.ic v(xrow.xcell3.q)=0.3 v(xrow.xcell3.qb)=0.0
.ic v(xrow.xcell4.q)=0.0 v(xrow.xcell4.qb)=0.3
.ic v(xrow.xcell5.q)=0.3 v(xrow.xcell5.qb)=0.0
.ic v(xrow.xcell6.q)=0.0 v(xrow.xcell6.qb)=0.3
.ic v(xrow.xcell7.q)=0.3 v(xrow.xcell7.qb)=0.0
.ic v(xrow.xcell8.q)=0.0 v(xrow.xcell8.qb)=0.3
.ic v(xrow.xcell9.q)=0.3 v(xrow.xcell9.qb)=0.0
.ic v(xrow.xcell10.q)=0.0 v(xrow.xcell10.qb)=0.3
.ic v(xrow.xcell11.q)=0.3 v(xrow.xcell11.qb)=0.0
.ic v(xrow.xcell12.q)=0.0 v(xrow.xcell12.qb)=0.3
.ic v(xrow.xcell13.q)=0.3 v(xrow.xcell13.qb)=0.0
.ic v(xrow.xcell14.q)=0.0 v(xrow.xcell14.qb)=0.3
.ic v(xrow.xcell15.q)=0.3 v(xrow.xcell15.qb)=0.0

.save v(vddh) v(xrow.wl) v(xrow.vcell)
.tran 20p 55n 0 1n
.control
let worst_lead = -10
foreach code 15 0
  alterparam code = $code
  reset
  run
  let lead = v(xrow.wl) - v(xrow.vcell)
  meas tran lead_max max lead from=15e-9 to=55e-9
  meas tran wl_top max v(xrow.wl) from=20e-9 to=40e-9
  echo "code $code: lead $&lead_max V, far wordline top $&wl_top V"
  if lead_max > worst_lead
    let worst_lead = lead_max
  end
end
let wl_lead_mv = worst_lead * 1000
echo "wl_lead_mv = $&wl_lead_mv"
.endc
.end
