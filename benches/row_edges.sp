row_edges: an ordinary row and the canary row with their decoder drive and the generator, codes 15 and 0
.include cells/sram_row.spice
.include cells/canary_row.spice
.param code=15
.option klu reltol=1e-4
Vvddh vddh 0 {vdd}
Vvref vref_source 0 1.2
Rvref vref_source vref 1k

* code bits through 1 kOhm
Vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
Vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3_source 0 {vdd*floor(code/8)}
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Xgenerator vref code0 code1 code2 code3 0 vddl vddh 0 vddl_gen
Xswitch 0 vddr vddh 0 power_switch

* access windows: row 5 from 20 to 40 ns, the canary row from 70 to 90 ns
Vwindow window_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
Xwindow window_in 0 0 vddh vddh en sky130_fd_sc_hd__inv_2
Vcanary canary_in 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
Xcanary_select canary_in 0 0 vddh vddh canary_select sky130_fd_sc_hd__inv_2
Raddress0 vddh a0 10k
Raddress1 0 a1 10k
Raddress2 vddh a2 10k
Raddress3 0 a3 10k
Xdecoder a0 a1 a2 a3 canary_select en dec_b0 dec_b1 dec_b2 dec_b3 dec_b4 dec_b5 dec_b6 dec_b7 dec_b8 dec_b9 dec_b10 dec_b11 dec_b12 dec_b13 dec_b14 dec_b15 dec_bc vddh vddr 0 decoder
Cdec0 dec_b0 0 5f
Cdec1 dec_b1 0 5f
Cdec2 dec_b2 0 5f
Cdec3 dec_b3 0 5f
Cdec4 dec_b4 0 5f
Cdec6 dec_b6 0 5f
Cdec7 dec_b7 0 5f
Cdec8 dec_b8 0 5f
Cdec9 dec_b9 0 5f
Cdec10 dec_b10 0 5f
Cdec11 dec_b11 0 5f
Cdec12 dec_b12 0 5f
Cdec13 dec_b13 0 5f
Cdec14 dec_b14 0 5f
Cdec15 dec_b15 0 5f

* the rows under test on shared bitlines, calibration finished
Xrow dec_b5 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wla vddh vddr vddl 0 sram_row
Xcanary dec_bc cal bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wla vddh vddr vddl 0 canary_row
Rcal 0 cal 10k
Rwla vddh wla 100k
Cwla wla 0 15f

* precharge off from just before each window until the wordline is off
Vprecharge precharge_in 0 pwl(0 {vdd} 19.5n {vdd} 19.6n 0 45n 0 45.1n {vdd} 69.5n {vdd} 69.6n 0 95n 0 95.1n {vdd})
Xprecharge_driver precharge_in 0 0 vddh vddh pre_b sky130_fd_sc_hd__inv_4
Xprecharge0 bl0 blb0 pre_b vddh precharge
Cbl0 bl0 0 60f
Cblb0 blb0 0 60f
Xprecharge1 bl1 blb1 pre_b vddh precharge
Cbl1 bl1 0 60f
Cblb1 blb1 0 60f
Xprecharge2 bl2 blb2 pre_b vddh precharge
Cbl2 bl2 0 60f
Cblb2 blb2 0 60f
Xprecharge3 bl3 blb3 pre_b vddh precharge
Cbl3 bl3 0 60f
Cblb3 blb3 0 60f
Xprecharge4 bl4 blb4 pre_b vddh precharge
Cbl4 bl4 0 60f
Cblb4 blb4 0 60f
Xprecharge5 bl5 blb5 pre_b vddh precharge
Cbl5 bl5 0 60f
Cblb5 blb5 0 60f
Xprecharge6 bl6 blb6 pre_b vddh precharge
Cbl6 bl6 0 60f
Cblb6 blb6 0 60f
Xprecharge7 bl7 blb7 pre_b vddh precharge
Cbl7 bl7 0 60f
Cblb7 blb7 0 60f
Xprecharge8 bl8 blb8 pre_b vddh precharge
Cbl8 bl8 0 60f
Cblb8 blb8 0 60f
Xprecharge9 bl9 blb9 pre_b vddh precharge
Cbl9 bl9 0 60f
Cblb9 blb9 0 60f
Xprecharge10 bl10 blb10 pre_b vddh precharge
Cbl10 bl10 0 60f
Cblb10 blb10 0 60f
Xprecharge11 bl11 blb11 pre_b vddh precharge
Cbl11 bl11 0 60f
Cblb11 blb11 0 60f
Xprecharge12 bl12 blb12 pre_b vddh precharge
Cbl12 bl12 0 60f
Cblb12 blb12 0 60f
Xprecharge13 bl13 blb13 pre_b vddh precharge
Cbl13 bl13 0 60f
Cblb13 blb13 0 60f
Xprecharge14 bl14 blb14 pre_b vddh precharge
Cbl14 bl14 0 60f
Cblb14 blb14 0 60f
Xprecharge15 bl15 blb15 pre_b vddh precharge
Cbl15 bl15 0 60f
Cblb15 blb15 0 60f

* stored data: checkerboard in row 5, ones in the canary row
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
.ic v(xcanary.xcell0.q)=0.3 v(xcanary.xcell0.qb)=0.0
.ic v(xcanary.xcell1.q)=0.3 v(xcanary.xcell1.qb)=0.0
.ic v(xcanary.xcell2.q)=0.3 v(xcanary.xcell2.qb)=0.0
.ic v(xcanary.xcell3.q)=0.3 v(xcanary.xcell3.qb)=0.0
.ic v(xcanary.xcell4.q)=0.3 v(xcanary.xcell4.qb)=0.0
.ic v(xcanary.xcell5.q)=0.3 v(xcanary.xcell5.qb)=0.0
.ic v(xcanary.xcell6.q)=0.3 v(xcanary.xcell6.qb)=0.0
.ic v(xcanary.xcell7.q)=0.3 v(xcanary.xcell7.qb)=0.0
.ic v(xcanary.xcell8.q)=0.3 v(xcanary.xcell8.qb)=0.0
.ic v(xcanary.xcell9.q)=0.3 v(xcanary.xcell9.qb)=0.0
.ic v(xcanary.xcell10.q)=0.3 v(xcanary.xcell10.qb)=0.0
.ic v(xcanary.xcell11.q)=0.3 v(xcanary.xcell11.qb)=0.0
.ic v(xcanary.xcell12.q)=0.3 v(xcanary.xcell12.qb)=0.0
.ic v(xcanary.xcell13.q)=0.3 v(xcanary.xcell13.qb)=0.0
.ic v(xcanary.xcell14.q)=0.3 v(xcanary.xcell14.qb)=0.0
.ic v(xcanary.xcell15.q)=0.3 v(xcanary.xcell15.qb)=0.0

.save v(vddh) v(xrow.wl) v(xrow.vcell) v(xrow.vwf) v(xcanary.wl) v(xcanary.vcell) v(xcanary.vwf)
.tran 20p 130n 0 1n
.control
let worst_lead = -10
let worst_gap = -10
let least_wl = 10
let least_vcell = 10
let worst_vwf = -10
foreach code 15 0
  alterparam code = $code
  reset
  run
  wrdata edges_$code v(vddh) v(xrow.wl) v(xrow.vcell) v(xcanary.wl) v(xcanary.vcell)
  let supply = mean(v(vddh))
  let release_level = 0.05 * supply
  let open = 20e-9
  let other = 70e-9
  foreach row xrow xcanary
    let lead = v({$row}.wl) - v({$row}.vcell)
    let close = open + 20e-9
    let dormant_end = open - 1e-9
    meas tran lead_max max lead from=15e-9 to=130e-9
    meas tran wl_top max v({$row}.wl) from=$&open to=$&close
    meas tran vcell_top max v({$row}.vcell) from=$&open to=$&close
    meas tran vwf_before max v({$row}.vwf) from=10e-9 to=$&dormant_end
    meas tran t_release when v({$row}.wl)=$&release_level rise=1 from=$&open
    meas tran vcell_release find v({$row}.vcell) at=t_release
    let gap = supply - vcell_release
    let dormant_start = close + 20e-9
    let dormant_stop = dormant_start + 9e-9
    meas tran vwf_after max v({$row}.vwf) from=$&dormant_start to=$&dormant_stop
    echo "code $code $row: lead $&lead_max V, gap $&gap V, wordline top $&wl_top V, VCELL top $&vcell_top V, VWF dormant $&vwf_before and $&vwf_after V"
    if lead_max > worst_lead
      let worst_lead = lead_max
    end
    if gap > worst_gap
      let worst_gap = gap
    end
    if wl_top < least_wl
      let least_wl = wl_top
    end
    if vcell_top < least_vcell
      let least_vcell = vcell_top
    end
    if vwf_before > worst_vwf
      let worst_vwf = vwf_before
    end
    if vwf_after > worst_vwf
      let worst_vwf = vwf_after
    end
    let open = other
  end
end
let wl_lead_mv = worst_lead * 1000
let vcell_gap_mv = worst_gap * 1000
let wl_swing_pct = least_wl / supply * 100
let vcell_swing_pct = least_vcell / supply * 100
let vwf_dormant_mv = worst_vwf * 1000
echo "wl_lead_mv = $&wl_lead_mv"
echo "vcell_gap_mv = $&vcell_gap_mv"
echo "wl_swing_pct = $&wl_swing_pct"
echo "vcell_swing_pct = $&vcell_swing_pct"
echo "vwf_dormant_mv = $&vwf_dormant_mv"
.endc
.end
