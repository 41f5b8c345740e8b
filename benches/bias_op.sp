bias_op: reference current, tail currents and vcasc of bias_cgm at the nominal code 15
* The eight tails are held at 0.6 V, about the OTA's source voltage. The reference current is the
* voltage on R_B over a copy of R_B (twelve res_high_po segments) read at the same corner. vcasc is
* compared with a copy of the replica (3/15 x 2) fed with the mean tail current.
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
xr1 rb r1 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr2 r1 r2 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr3 r2 r3 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr4 r3 r4 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr5 r4 r5 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr6 r5 r6 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr7 r6 r7 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr8 r7 r8 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr9 r8 r9 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr10 r9 r10 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr11 r10 r11 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
xr12 r11 0 0 sky130_fd_pr__res_high_po w=1.41 l=23.2
vrb rb 0 1
xcopy vrep vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=15 nf=1 m=2 mult=2
icopy vrep 0 2.7u
.control
set num_threads=1
op
let r_b = -1/i(vrb)
let iref_ua = 1e6*v(xdut.r)/r_b
let tails = 1e6*vector(8)
let tails[0] = -i(vta1)
let tails[1] = -i(vtb1)
let tails[2] = -i(vta2)
let tails[3] = -i(vtb2)
let tails[4] = -i(vta3)
let tails[5] = -i(vtb3)
let tails[6] = -i(vta4)
let tails[7] = -i(vtb4)
let tail_ua = 1e6*mean(tails)
let tail_spread_pct = 100*(maximum(tails) - minimum(tails))/mean(tails)
let vcasc_v = v(vcasc)
let feed = 1e-6*tail_ua
alter icopy dc = $&feed
op
let vcasc_error_mv = 1e3*(v(vcasc) - v(vrep))
let iref_ua = op1.iref_ua
let tail_ua = op1.tail_ua
let tail_spread_pct = op1.tail_spread_pct
let vcasc_v = op1.vcasc_v
echo "R_B copy $&op1.r_b Ohm"
print iref_ua tail_ua tail_spread_pct vcasc_v vcasc_error_mv
.endc
.end
