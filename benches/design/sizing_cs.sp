Pump node capacitance at the slow cold corner
* Run from the folder that scripts/sizing.py writes for sizing_ss.sp.
.include corner.spice
.include cells.spice

* blocking bias, phases driven in antiphase
Vin vin 0 dc 0.70
Vout vout 0 dc 2.30
Vph1 ph1 0 dc 0 ac 1
Vph2 ph2 0 dc 0 ac 1 180
Xpump vin ph1 ph2 vout 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 dickson

* stage nodes held on a staircase through 1 Gohm
Vb1 b1 0 dc 0.435
Rb1 b1 n1 1g
Vb2 b2 0 dc 0.520
Rb2 b2 n2 1g
Vb3 b3 0 dc 0.604
Rb3 b3 n3 1g
Vb4 b4 0 dc 0.689
Rb4 b4 n4 1g
Vb5 b5 0 dc 0.774
Rb5 b5 n5 1g
Vb6 b6 0 dc 0.859
Rb6 b6 n6 1g
Vb7 b7 0 dc 0.943
Rb7 b7 n7 1g
Vb8 b8 0 dc 1.028
Rb8 b8 n8 1g
Vb9 b9 0 dc 1.113
Rb9 b9 n9 1g
Vb10 b10 0 dc 1.198
Rb10 b10 n10 1g
Vb11 b11 0 dc 1.283
Rb11 b11 n11 1g
Vb12 b12 0 dc 1.367
Rb12 b12 n12 1g
Vb13 b13 0 dc 1.452
Rb13 b13 n13 1g
Vb14 b14 0 dc 1.537
Rb14 b14 n14 1g
Vb15 b15 0 dc 1.622
Rb15 b15 n15 1g
Vb16 b16 0 dc 1.707
Rb16 b16 n16 1g
Vb17 b17 0 dc 1.791
Rb17 b17 n17 1g
Vb18 b18 0 dc 1.876
Rb18 b18 n18 1g
Vb19 b19 0 dc 1.961
Rb19 b19 n19 1g
Vb20 b20 0 dc 2.046
Rb20 b20 n20 1g
Vb21 b21 0 dc 2.130
Rb21 b21 n21 1g
Vb22 b22 0 dc 2.215
Rb22 b22 n22 1g

* wire loads that the chain's netlist lacks
.include wires.spice

* one stage capacitor alone for C, as its two drawn units
Vref ref 0 dc 0 ac 1
Xcref1 top ref sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1
Xcref2 top ref sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1
Vtop top 0 dc 0

.control
set num_threads=1
echo "sizing_cs: ac at 6 MHz, ss 0 C, nodes blocking"
ac lin 1 6e6 6e6
let gain = mag(v(n11))
let c_f = mag(i(Vtop))/(2*pi*6e6)
let cs_f = c_f*(1/gain - 1)
let c_pf = c_f*1e12
let cs_ff = cs_f*1e15
print gain
echo "c_pf = $&c_pf"
echo "cs_ff = $&cs_ff"
.endc
.end
