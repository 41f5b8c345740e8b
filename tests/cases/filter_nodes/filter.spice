* a small filter extraction written for tests/test_filter_nodes.py: two, two, one and one units of 10 um
.subckt lf4_filter in out t0 t1 t2 t3 t4 vdd vss
X0 v1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 v1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 v2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 v2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 v3 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 ta1 tb1 sky130_fd_pr__cap_mim_m3_1 l=14.09 w=14.09
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 v1 vss 10e-15
Cw1 v1 v2 3e-15
Cw2 in v1 2e-15
Cw3 out vss 5e-15
Cw4 t0 vss 1e-15
Cw5 v3 t1 0.5e-15
.ends
