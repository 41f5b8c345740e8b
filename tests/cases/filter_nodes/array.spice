* a small array extraction written for tests/test_filter_nodes.py
.subckt mim c1 c2 c3 c4 vss
X0 c1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 c1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 c2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 c2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 c3 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 c4 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 c1 vss 4e-15
Cw1 c1 c2 3e-15
.ends
