* dickson chain as xschem writes it, for the junction tests
* (the devices of the stages are cut down to the first and last)
.subckt dickson vin ph1 ph2 vout vss n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24
*.iopin vin
XM1 n1 vin vin vin sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD1 vss vin sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD2 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=86.372 perim=41.84
XD3 vss n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD4 vss n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD5 vss n4 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD6 vss n5 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD7 vss n6 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD8 vss n7 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD9 vss n8 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD10 vss n9 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD11 vss n10 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD12 vss n11 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD13 vss n12 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD14 vss n13 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD15 vss n14 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD16 vss n15 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD17 vss n16 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD18 vss n17 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD19 vss n18 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD20 vss n19 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD21 vss n20 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD22 vss n21 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XM25 vout n24 n24 n24 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD23 vss n22 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD24 vss n23 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XD25 vss n24 sky130_fd_pr__model__parasitic__diode_ps2dn area=86.372 perim=41.84
XC1a n1 ph1 sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
.ends
