sense amplifier input offset search, bitlines floating at the column's capacitance

.param diff=0
.param cbit=15f
.param split_time=0.85n
.param cell_current={abs(diff)*cbit/split_time}

* supplies
Vvddh vddh 0 {vdd}
Vvss vss 0 0

* precharge, released before the wordline rises
Vpre pre_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Xpre_driver pre_src vss vss vddh vddh pre_b sky130_fd_sc_hd__inv_2
Xprecharge bl blb pre_b vddh precharge

* write driver held off, for its drain load
Rdin vss din 10k
Rwen vss wen 10k
Xwrite bl blb din wen vddh vss write_driver

* column load
* Wire and the drains of 17 access devices, 10 fF plus 17 times 0.28 fF at tt.
Cbl bl 0 {cbit}
Cblb blb 0 {cbit}

* cell current on the falling side
* It starts as the wordline arrives and runs on through sensing, as a cell's
* does, and is sized to give diff at sense enable.
Ibl bl 0 PWL(0 0 1.5n 0 1.6n {diff < 0 ? cell_current : 0})
Iblb blb 0 PWL(0 0 1.5n 0 1.6n {diff > 0 ? cell_current : 0})

* sense enable through a kit inverter, 0.85 ns after the wordline as in the macro at tt
Vsaen saen_src 0 PWL(0 {vdd} 2.25n {vdd} 2.35n 0)
Xsaen_driver saen_src vss vss vddh vddh saen sky130_fd_sc_hd__inv_2

Xsense bl blb saen dout vddh vddh vss sense_amp
Cdout dout 0 15f

.control
save v(dout) v(vddh) v(bl) v(blb) v(saen)

* binary search in mV, the decision read at the end of each step
* Each step runs 3.4 ns past saen. A split within a fraction of a mV of the offset resolves
* slowly at ss, and a shorter step biased the result toward the starting DOUT.
set lo = -64
set hi = 64
repeat 10
  let mid = ($lo + $hi) / 2
  let diff_v = mid / 1000
  set mid_mv = "$&mid"
  alterparam diff = $&diff_v
  reset
  tran 5p 6n
  let final = length(v(dout)) - 1
  if v(dout)[final] > v(vddh)[final] / 2
    set hi = $mid_mv
  else
    set lo = $mid_mv
  end
  destroy all
end

* the split at sense enable at the decision point, since the amplifier's own
* input capacitance and kickback move it from the nominal diff
let middle = ($lo + $hi) / 2
let diff_v = middle / 1000
alterparam diff = $&diff_v
reset
tran 5p 6n
let half = v(vddh)[0] / 2
meas tran t_sense when v(saen)=$&half rise=1
let split = v(bl) - v(blb)
meas tran split_at_sense find split at=t_sense
let offset = split_at_sense * 1000
echo "offset_nominal_mv = $&middle"
echo "offset_mv = $&offset"
.endc

.end
