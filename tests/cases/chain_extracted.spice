* dickson chain as Magic extracts it, for the junction tests
* (devices and capacitors cut down to a few)
.subckt dickson vin ph1 ph2 vout vss n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24
X0 n1 vin vin vin sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 n1 ph1 sky130_fd_pr__cap_mim_m3_1 l=29 w=29
X2 vout n24 n24 n24 sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
Cw0 vin vss 1.9e-14
Cw1 n1 vss 1.9e-14
Cw2 n2 vss 1.9e-14
Cw3 n3 vss 1.9e-14
Cw4 n4 vss 1.9e-14
Cw5 n5 vss 1.9e-14
Cw6 n6 vss 1.9e-14
Cw7 n7 vss 1.9e-14
Cw8 n8 vss 1.9e-14
Cw9 n9 vss 1.9e-14
Cw10 n10 vss 1.9e-14
Cw11 n11 vss 1.9e-14
Cw12 n12 vss 1.9e-14
Cw13 n13 vss 1.9e-14
Cw14 n14 vss 1.9e-14
Cw15 n15 vss 1.9e-14
Cw16 n16 vss 1.9e-14
Cw17 n17 vss 1.9e-14
Cw18 n18 vss 1.9e-14
Cw19 n19 vss 1.9e-14
Cw20 n20 vss 1.9e-14
Cw21 n21 vss 1.9e-14
Cw22 n22 vss 1.9e-14
Cw23 n23 vss 1.9e-14
Cw24 n24 vss 1.9e-14
Cw99 n1 ph1 1.4e-14
.ends dickson
