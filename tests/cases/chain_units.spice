* two-stage chain and a top level with wire estimates, for the sizing tests
.subckt dickson vin ph1 ph2 vout vss n1 n2
XC1a n1 ph1 sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
XC1b n1 ph1 sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
XC2a n2 ph2 sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
.ends
cw_ph1 ph1 vss 362f
cw_n1 n1 vss 4f
cw_vin vin vss 128f
cw_pg pg vss 18f
