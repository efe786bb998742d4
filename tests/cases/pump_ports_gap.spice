* pump port list with a missing stage
.subckt dickson vin ph1 ph2 vout vss n1 n2 n4
.ends
