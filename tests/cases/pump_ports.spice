* pump port list for the bench tests
.subckt dickson vin ph1 ph2 vout vss n1 n2 n3
+ n4
x1 vin vin n1 n1 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
.ends
.subckt ring_osc vin vss pg tmode ftrim2 ftrim1 ftrim0 clk_int
.ends
