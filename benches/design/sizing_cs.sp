Pump node capacitance at the slow cold corner
* Run from the folder that scripts/sizing.py writes, with wires.spice and ref.spice.
.include corner.spice
.include cells.spice

* blocking bias, phases driven in antiphase
Vin vin 0 dc 0.70
Vout vout 0 dc 2.30
Vph1 ph1 0 dc 0 ac 1
Vph2 ph2 0 dc 0 ac 1 180
Xpump vin ph1 ph2 vout 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 dickson

* stage nodes held on a staircase through 1 Gohm
Vb1 b1 0 dc 0.435
Rb1 b1 n1 1g
Vb2 b2 0 dc 0.512
Rb2 b2 n2 1g
Vb3 b3 0 dc 0.590
Rb3 b3 n3 1g
Vb4 b4 0 dc 0.667
Rb4 b4 n4 1g
Vb5 b5 0 dc 0.745
Rb5 b5 n5 1g
Vb6 b6 0 dc 0.822
Rb6 b6 n6 1g
Vb7 b7 0 dc 0.899
Rb7 b7 n7 1g
Vb8 b8 0 dc 0.977
Rb8 b8 n8 1g
Vb9 b9 0 dc 1.054
Rb9 b9 n9 1g
Vb10 b10 0 dc 1.132
Rb10 b10 n10 1g
Vb11 b11 0 dc 1.209
Rb11 b11 n11 1g
Vb12 b12 0 dc 1.286
Rb12 b12 n12 1g
Vb13 b13 0 dc 1.364
Rb13 b13 n13 1g
Vb14 b14 0 dc 1.441
Rb14 b14 n14 1g
Vb15 b15 0 dc 1.518
Rb15 b15 n15 1g
Vb16 b16 0 dc 1.596
Rb16 b16 n16 1g
Vb17 b17 0 dc 1.673
Rb17 b17 n17 1g
Vb18 b18 0 dc 1.751
Rb18 b18 n18 1g
Vb19 b19 0 dc 1.828
Rb19 b19 n19 1g
Vb20 b20 0 dc 1.905
Rb20 b20 n20 1g
Vb21 b21 0 dc 1.983
Rb21 b21 n21 1g
Vb22 b22 0 dc 2.060
Rb22 b22 n22 1g
Vb23 b23 0 dc 2.138
Rb23 b23 n23 1g
Vb24 b24 0 dc 2.215
Rb24 b24 n24 1g

* wire estimates that the top level still carries
.include wires.spice

* one stage capacitor alone for C, the units of stage 1
Vref ref 0 dc 0 ac 1
.include ref.spice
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
