bias_trim: gm_eff of ota_deg fed by bias_cgm at every trim code, and the bias's saturation margins
* One OTA sits on the first tail pair and takes vcasc; the other six tails are held at 0.6 V, about the
* OTA's source voltage. Each code's operating point lists every MOSFET for benches/trim_sweep.py, which
* reads this log and prints the steps, the span against study/bias_targets.csv and the margin.
vdd vdd 0 {vdd}
xdut t0 t1 t2 t3 t4 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vcasc vdd 0 bias_cgm
xota inp inn out ta1 tb1 vcasc vdd 0 ota_deg
vta2 ta2 0 0.6
vtb2 tb2 0 0.6
vta3 ta3 0 0.6
vtb3 tb3 0 0.6
vta4 ta4 0 0.6
vtb4 tb4 0 0.6
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vinp inp 0 {vdd/2} ac 0.5
vinn inn 0 {vdd/2} ac -0.5
vout out 0 {vdd/2} ac 0
.control
set num_threads=1
op
let high = v(vdd)

* the counter lives in the const plot, which every analysis leaves in place
setplot const
let code = 0
let high = op1.high
while const.code < 32
  let bit = floor(const.code) - 2*floor(const.code/2)
  let level = const.high*bit
  alter vt0 dc = $&level
  let bit = floor(const.code/2) - 2*floor(const.code/4)
  let level = const.high*bit
  alter vt1 dc = $&level
  let bit = floor(const.code/4) - 2*floor(const.code/8)
  let level = const.high*bit
  alter vt2 dc = $&level
  let bit = floor(const.code/8) - 2*floor(const.code/16)
  let level = const.high*bit
  alter vt3 dc = $&level
  let bit = floor(const.code/16) - 2*floor(const.code/32)
  let level = const.high*bit
  alter vt4 dc = $&level
  op
  let code = const.code
  echo "margins at code $&code"
  show m : vds vdsat vgs id w l
  ac lin 1 1k 1k
  let gm = real(i(vout))
  echo "trim code $&code gm_eff $&gm"
  let const.code = const.code + 1
end
.endc
.end
