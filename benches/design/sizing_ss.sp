Pump sizing run at the slow cold corner
* Run from a folder that holds corner.spice (slow models, .temp 0), cells.spice
* (the six leaf cells), code.spice (the ftrim straps of the 27 C trim) and
* wires.spice (the phase and stage wire estimates);
* scripts/sizing.py writes them.
.include corner.spice
.include cells.spice
.param vteg=0.70 vhold=1.85

* input behind the source resistance
Vteg teg 0 dc {vteg}
Rteg teg vin 10

* the running clock chain: ring with its 27 C code, test mux in field mode
.include code.spice
Xosc vin 0 0 tmode ftrim2 ftrim1 ftrim0 clk_int ring_osc
Xmux vin 0 clk_int tclk test_en test_ext clk tmode clk_mon test_mux
Rtclk tclk 0 1g
Rtest_en test_en 0 1g
Rtest_ext test_ext 0 1g

Vpg pg 0 dc 0
Xdrv vin 0 clk pg ph1 ph2 clock_driver
Xpump vin ph1 ph2 vout 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 dickson

* wire estimates that the top level still carries
.include wires.spice
* output held at the check level through the storage
Vhold hold 0 dc {vhold}
Rhold hold vout 1k
Cstore vout 0 20p

* stage nodes start on a staircase near their settled levels
.ic v(n1)=0.435 v(n2)=0.512 v(n3)=0.590 v(n4)=0.667 v(n5)=0.745 v(n6)=0.822 v(n7)=0.899 v(n8)=0.977 v(n9)=1.054 v(n10)=1.132 v(n11)=1.209 v(n12)=1.286 v(n13)=1.364 v(n14)=1.441 v(n15)=1.518 v(n16)=1.596 v(n17)=1.673 v(n18)=1.751 v(n19)=1.828 v(n20)=1.905 v(n21)=1.983 v(n22)=2.060 v(n23)=2.138 v(n24)=2.215

.control
set num_threads=1
save v(vin) v(clk) v(ph1) v(ph2) v(n11) v(n12) i(Vhold)
echo "sizing_ss: transient, ss 0 C, vin 0.70 V, ring clock, output held at 1.85 V"
tran 1n 30u 0 1n uic

* clock period over the last twelve cycles
meas tran tclk12 trig v(clk) val=0.35 rise=120 targ v(clk) val=0.35 rise=132
let tper = tclk12/12
let t1 = 30u
let t0 = t1 - 12*tper
let tm = t0 - 12*tper
meas tran iout_a avg i(Vhold) from=$&t0 to=$&t1
meas tran iout_b avg i(Vhold) from=$&tm to=$&t0
meas tran vin_avg avg v(vin) from=$&t0 to=$&t1
meas tran ph1_max max v(ph1) from=$&t0 to=$&t1
meas tran ph1_min min v(ph1) from=$&t0 to=$&t1
let drop = v(n11) - v(n12)
meas tran vt_max max drop from=$&t0 to=$&t1
let vphi = ph1_max - ph1_min
let vh = vphi/2
let v10 = 0.1*vphi
let v90 = 0.9*vphi

* phase timing of one cycle in the window, each edge after the one before
meas tran t2f when v(ph2)=$&vh fall=1 td=$&t0
meas tran t1r when v(ph1)=$&vh rise=1 td=$&t2f
meas tran t1f when v(ph1)=$&vh fall=1 td=$&t1r
meas tran t2r when v(ph2)=$&vh rise=1 td=$&t1f
meas tran r10 when v(ph1)=$&v10 rise=1 td=$&t2f
meas tran r90 when v(ph1)=$&v90 rise=1 td=$&r10
meas tran g90 when v(ph2)=$&v90 fall=1 td=$&t0
meas tran g10 when v(ph2)=$&v10 fall=1 td=$&g90

* report
let gap_a = t1r - t2f
let gap_b = t2r - t1f
let gap = max(gap_a, gap_b)
let half = tper/2
let conduction = (half - gap)/half
let f_hz = 1/tper
echo "f_hz = $&f_hz"
let iout_ua = iout_a*1e6
let iout_prev_ua = iout_b*1e6
let gap = gap*1e9
let rise = (r90 - r10)*1e9
let fall = (g10 - g90)*1e9
echo "iout_ua = $&iout_ua"
echo "iout_prev_ua = $&iout_prev_ua"
echo "vin_v = $&vin_avg"
echo "vphi_v = $&vphi"
echo "vt_v = $&vt_max"
echo "nonoverlap_ns = $&gap"
echo "conduction = $&conduction"
echo "rise_ns = $&rise"
echo "fall_ns = $&fall"
.endc
.end
