bias_tails: the tail array's share of an OTA's offset, (I_ta1 - I_tb1) R/2, at the nominal code 15
* A mismatch of the two tails of one OTA flows through its degeneration R and reads as dI_t R/2 at the
* input. Both tails are held at 0.6 V; R is a copy of the OTA's four res_high_po segments.
vdd vdd 0 {vdd}
xdut t0 t1 t2 t3 t4 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vcasc vdd 0 bias_cgm
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
vta1 ta1 0 0.6
vtb1 tb1 0 0.6
vta2 ta2 0 0.6
vtb2 tb2 0 0.6
vta3 ta3 0 0.6
vtb3 tb3 0 0.6
vta4 ta4 0 0.6
vtb4 tb4 0 0.6
xr1 rd r1 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr2 r1 r2 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr3 r2 r3 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr4 r3 0 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
vrd rd 0 1
.control
set num_threads=1
op
let r_deg = -1/i(vrd)
let tail_offset_mv = 1e3*(i(vtb1) - i(vta1))*r_deg/2
echo "tails $&i(vta1) $&i(vtb1) A, R $&r_deg Ohm"
print tail_offset_mv
.endc
.end
