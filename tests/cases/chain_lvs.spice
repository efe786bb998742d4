* dickson chain as the LVS netlist has it, no deep n-well diodes, for the junction tests
.subckt dickson vin ph1 ph2 vout vss n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24
XM1 n1 vin vin vin sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1
XC1a n1 ph1 sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
.ends
