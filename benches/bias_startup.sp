bias_startup: bias_cgm's reference current at full supply after ramps of 10 us and 1 ms, after a DC sweep up and down, the supply at which it starts, and the start-up device's current once started
* The code is the nominal 15, its high bits tied to the supply. The reference current is the voltage
* on R_B over a copy of R_B. The start-up device (nfet 4/1, gate su, drain p) is read through a copy
* driven with the same gate and drain voltages.
vdd vdd 0 pwl 0 0 10u {vdd}
xdut t0 t1 t2 t3 t4 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vcasc vdd 0 bias_cgm
vt0 t0 vdd 0
vt1 t1 vdd 0
vt2 t2 vdd 0
vt3 t3 vdd 0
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
.csparam high={vdd}
xsu dsu gsu 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 m=1 mult=1
egate gsu 0 xdut.su 0 1
edrain dcopy 0 xdut.p 0 1
vsu dcopy dsu 0
.control
set num_threads=1

* ramps from 0 V
tran 0.5u 50u
let r_b = -1/i(vrb)
let ref_fast_ua = 1e6*v(xdut.r)[length(v(xdut.r)) - 1]/r_b[0]
print ref_fast_ua
alter @vdd[pwl] = [ 0 0 1m $&high ]
tran 10u 1.2m
let r_b = -1/i(vrb)
let ref_slow_ua = 1e6*v(xdut.r)[length(v(xdut.r)) - 1]/r_b[0]
let half = 0.5*v(xdut.r)[length(v(xdut.r)) - 1]
meas tran t_start when v(xdut.r)=$&half rise=1
let start_vdd_v = high*t_start/1m
print ref_slow_ua start_vdd_v

* DC sweeps, each point from the last; the start-up device at full supply, from the first point down
dc vdd 0 $&high 0.01
let r_b = -1/i(vrb)
let ref_up_ua = 1e6*v(xdut.r)[length(v(xdut.r)) - 1]/r_b[0]
print ref_up_ua
dc vdd $&high 0 -0.01
let r_b = -1/i(vrb)
let ref_down_ua = 1e6*v(xdut.r)[0]/r_b[0]
let startup_pct = 100*i(vsu)[0]/(v(xdut.r)[0]/r_b[0])
let su_v = v(xdut.su)[0]
let su_a = i(vsu)[0]
echo "at full supply: su $&su_v V, start-up device $&su_a A"
print ref_down_ua startup_pct
.endc
.end
