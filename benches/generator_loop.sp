VDDL generator loop gain at codes 0 and 15 in both modes, series voltage injection

.include ../cells/vddl_dac.spice
.include ../cells/vddl_ota.spice

Vvddh vddh 0 {vdd}
Vref vrefs 0 1.2
Vhigh high 0 {vdd}

* active, code 0
Rref0 vrefs vref0 1k
Rcode00 code00 0 1k
Rcode01 code01 0 1k
Rcode02 code02 0 1k
Rcode03 code03 0 1k
Xdac0 vref0 code00 code01 code02 code03 tap0 vddh 0 vddl_dac
Xota0 tap0 feedback0 vddl0 vref0 0 vddh 0 vddl_ota
Vinject0 feedback0 vddl0 dc 0 ac 1
Xcap00 vddl0 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap01 vddl0 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap02 vddl0 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap03 vddl0 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Crows0 vddl0 0 1.02p
Rleak0 vddh vddl0 150meg

* active, code 15
Rref15 vrefs vref15 1k
Rcode150 code150 high 1k
Rcode151 code151 high 1k
Rcode152 code152 high 1k
Rcode153 code153 high 1k
Xdac15 vref15 code150 code151 code152 code153 tap15 vddh 0 vddl_dac
Xota15 tap15 feedback15 vddl15 vref15 0 vddh 0 vddl_ota
Vinject15 feedback15 vddl15 dc 0 ac 1
Xcap150 vddl15 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap151 vddl15 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap152 vddl15 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap153 vddl15 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Crows15 vddl15 0 1.02p
Rleak15 vddh vddl15 150meg

* retention loads
* The rows keep their 1.02 pF. A hundred off pfet_01v8 from VDDL to ground
* stand for the dormant array's leakage out of VDDL: within 20% of it at
* ff, sf, tt and ss (111, 3.0, 0.95 and 0.0085 nA at code 7), a quarter of
* it at fs.

* retention, code 0
Rref0r vrefs vref0r 1k
Rcode00r code00r 0 1k
Rcode01r code01r 0 1k
Rcode02r code02r 0 1k
Rcode03r code03r 0 1k
Xdac0r vref0r code00r code01r code02r code03r tap0r vddh 0 vddl_dac
Xota0r tap0r feedback0r vddl0r vref0r high vddh 0 vddl_ota
Vinject0r feedback0r vddl0r dc 0 ac 1
Xcap00r vddl0r 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap01r vddl0r 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap02r vddl0r 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap03r vddl0r 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Crows0r vddl0r 0 1.02p
Xarray0r 0 vddl0r vddl0r vddl0r sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58

* retention, code 15
Rref15r vrefs vref15r 1k
Rcode150r code150r high 1k
Rcode151r code151r high 1k
Rcode152r code152r high 1k
Rcode153r code153r high 1k
Xdac15r vref15r code150r code151r code152r code153r tap15r vddh 0 vddl_dac
Xota15r tap15r feedback15r vddl15r vref15r high vddh 0 vddl_ota
Vinject15r feedback15r vddl15r dc 0 ac 1
Xcap150r vddl15r 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap151r vddl15r 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap152r vddl15r 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcap153r vddl15r 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Crows15r vddl15r 0 1.02p
Xarray15r 0 vddl15r vddl15r vddl15r sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save vddl0 feedback0 vddl15 feedback15 vddl0r feedback0r vddl15r feedback15r
ac dec 40 100 1g

* loop gain, positive at dc
let loop0 = -v(vddl0)/v(feedback0)
let loop15 = -v(vddl15)/v(feedback15)
let loop0r = -v(vddl0r)/v(feedback0r)
let loop15r = -v(vddl15r)/v(feedback15r)
let gain0 = db(loop0)
let gain15 = db(loop15)
let gain0r = db(loop0r)
let gain15r = db(loop15r)
let phase0 = 180/pi*cph(loop0)
let phase15 = 180/pi*cph(loop15)
let phase0r = 180/pi*cph(loop0r)
let phase15r = 180/pi*cph(loop15r)
let dcgain0 = gain0[0]
let dcgain15 = gain15[0]
let dcgain0r = gain0r[0]
let dcgain15r = gain15r[0]

* active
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

* retention
let ugf0r = -1
let ugf15r = -1
meas ac ugf0r when gain0r=0 fall=1
meas ac ugf15r when gain15r=0 fall=1

let pmr = -999
let ugfr = 0
if ugf0r > 0 & ugf15r > 0
  meas ac lag0r find phase0r at=ugf0r
  meas ac lag15r find phase15r at=ugf15r
  let pm0r = 180+lag0r
  let pm15r = 180+lag15r
  let pmr = pm0r
  let ugfr = ugf0r
  if pm15r < pm0r
    let pmr = pm15r
    let ugfr = ugf15r
  end
  echo "pm_retention_code0_deg = $&pm0r"
  echo "pm_retention_code15_deg = $&pm15r"
end
echo "dc_gain_retention_code0_db = $&dcgain0r"
echo "dc_gain_retention_code15_db = $&dcgain15r"
echo "pm_retention_deg = $&pmr"
echo "ugf_retention_hz = $&ugfr"
.endc
.end
