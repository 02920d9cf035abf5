VDDL generator loop gain at codes 0 and 15, series voltage injection

.include ../cells/vddl_dac.spice
.include ../cells/vddl_ota.spice

Vvddh vddh 0 {vdd}
Vref vrefs 0 1.2
Vhigh high 0 {vdd}

* code 0
Rref0 vrefs vref0 1k
Rcode00 code00 0 1k
Rcode01 code01 0 1k
Rcode02 code02 0 1k
Rcode03 code03 0 1k
Xdac0 vref0 code00 code01 code02 code03 tap0 vddh 0 vddl_dac
Xota0 tap0 feedback0 vddl0 vref0 vddh 0 vddl_ota
Vinject0 feedback0 vddl0 dc 0 ac 1
Xcap00 vddl0 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap01 vddl0 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap02 vddl0 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap03 vddl0 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Crows0 vddl0 0 1.02p
Rleak0 vddh vddl0 150meg

* code 15
Rref15 vrefs vref15 1k
Rcode150 code150 high 1k
Rcode151 code151 high 1k
Rcode152 code152 high 1k
Rcode153 code153 high 1k
Xdac15 vref15 code150 code151 code152 code153 tap15 vddh 0 vddl_dac
Xota15 tap15 feedback15 vddl15 vref15 vddh 0 vddl_ota
Vinject15 feedback15 vddl15 dc 0 ac 1
Xcap150 vddl15 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap151 vddl15 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap152 vddl15 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap153 vddl15 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Crows15 vddl15 0 1.02p
Rleak15 vddh vddl15 150meg

.control
save vddl0 feedback0 vddl15 feedback15
ac dec 40 100 1g

* loop gain, positive at dc
let loop0 = -v(vddl0)/v(feedback0)
let loop15 = -v(vddl15)/v(feedback15)
let gain0 = db(loop0)
let gain15 = db(loop15)
let phase0 = 180/pi*cph(loop0)
let phase15 = 180/pi*cph(loop15)
let dcgain0 = gain0[0]
let dcgain15 = gain15[0]

let ugf0 = -1
let ugf15 = -1
meas ac ugf0 when gain0=0 fall=1
meas ac ugf15 when gain15=0 fall=1

let pm = -999
let ugf = 0
if ugf0 > 0 & ugf15 > 0
  meas ac lag0 find phase0 at=ugf0
  meas ac lag15 find phase15 at=ugf15
  let pm0 = 180+lag0
  let pm15 = 180+lag15
  let pm = pm0
  let ugf = ugf0
  if pm15 < pm0
    let pm = pm15
    let ugf = ugf15
  end
  echo "pm_code0_deg = $&pm0"
  echo "pm_code15_deg = $&pm15"
end
echo "dc_gain_code0_db = $&dcgain0"
echo "dc_gain_code15_db = $&dcgain15"
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
.endc
.end
