res_value: resistance of the OTA's degeneration (four res_high_po segments), the bias's R_B (twelve) and its copy's R_C (sixteen)
* 1 uA into r0 of each with r1 and the ring on ground, so V(r0) in volts is R in MOhm.
xdeg a 0 0 res_hpo_w1p41l23p2_x4
xbias b 0 0 res_hpo_w1p41l23p2_x12
xcopy c 0 0 res_hpo_w1p41l23p2_x16
ideg 0 a 1u
ibias 0 b 1u
icopy 0 c 1u
.control
set num_threads=1
op
let r_deg_kohm = v(a)/1e-6/1e3
let r_bias_kohm = v(b)/1e-6/1e3
let r_copy_kohm = v(c)/1e-6/1e3
print r_deg_kohm
print r_bias_kohm
print r_copy_kohm
.endc
.end
