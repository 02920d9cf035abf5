sense amplifier input offset search

.param diff=0
.param drop=0.075

* supplies
Vvddh vddh 0 {vdd}
Vvss vss 0 0

* precharge, released before the split
Vpre pre_src 0 PWL(0 0 1n 0 1.1n {vdd})
Rpre pre_src pre_b 1k
Xprecharge bl blb pre_b vddh precharge

* bitline split
Vbl bl_src 0 PWL(0 {vdd} 1.2n {vdd} 1.5n {vdd-drop+diff/2})
Vblb blb_src 0 PWL(0 {vdd} 1.2n {vdd} 1.5n {vdd-drop-diff/2})
Rbl bl_src bl 1k
Rblb blb_src blb 1k
Cbl bl 0 60f
Cblb blb 0 60f

* sense enable through a kit inverter
Vsaen saen_src 0 PWL(0 {vdd} 2.5n {vdd} 2.6n 0)
Xsaen_driver saen_src vss vss vddh vddh saen sky130_fd_sc_hd__inv_2

Xsense bl blb saen dout vddh vss sense_amp
Cdout dout 0 15f

.control
save v(dout) v(vddh)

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

let offset = ($lo + $hi) / 2
echo "offset_mv = $&offset"
.endc

.end
