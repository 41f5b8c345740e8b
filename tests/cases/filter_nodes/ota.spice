* a small OTA extraction written for tests/test_filter_nodes.py, its nets in pieces as "rc" writes them
.subckt ota_deg inp inn out ta tb vcasc vdd vss
Cw0 inp__label2xt4 vss 1e-15
Cw1 inn__label3xt0 vss 0.5e-15
Cw2 inn__label3xt2 inn__label3xt0 7e-15
Cw3 out__label0xt1 vss 2e-15
R0 out__label0xt1 out 10
.ends
