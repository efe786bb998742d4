Dickson pump current into 1.85 V
.include build/spice/clock_driver.spice
.param vhold=1.85 fclk=6e6

* input behind the source resistance
Vteg teg 0 dc {vdd}
Rteg teg vin 10

* vin-level clock with 2 ns edges through 200 ohm
Vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {0.5/fclk-2n} {1/fclk})
Rclk clksrc clk 200

* phases from the clock driver, pumping
Vpg pg 0 dc 0
Xdrv vin 0 clk pg ph1 ph2 clock_driver
Xpump vin ph1 ph2 vout 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 dickson

* deep n-well sidewall of each island, which the extraction leaves out
.include build/spice/dickson_junction.spice
Xjunction vin ph1 ph2 vout 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 dickson_junction

* output held at the top of the regulation window
Vhold vout 0 dc {vhold}

* start the stage nodes on a staircase near their settled levels
.ic v(n1)=0.435 v(n2)=0.512 v(n3)=0.590 v(n4)=0.667 v(n5)=0.745 v(n6)=0.822 v(n7)=0.899 v(n8)=0.977 v(n9)=1.054 v(n10)=1.132 v(n11)=1.209 v(n12)=1.286 v(n13)=1.364 v(n14)=1.441 v(n15)=1.518 v(n16)=1.596 v(n17)=1.673 v(n18)=1.751 v(n19)=1.828 v(n20)=1.905 v(n21)=1.983 v(n22)=2.060 v(n23)=2.138 v(n24)=2.215

.control
set num_threads=1
save i(Vhold)
echo "pump: 6 MHz clock, output held at 1.85 V, 80 us"
tran 2n 80u 0 2n uic

* average over windows of 24 clock cycles (4 us), the last one judged
meas tran iout_w1 avg i(Vhold) from=64u to=68u
meas tran iout_w2 avg i(Vhold) from=68u to=72u
meas tran iout_w3 avg i(Vhold) from=72u to=76u
meas tran iout_w4 avg i(Vhold) from=76u to=80u
let settle = (iout_w4 - iout_w3)/iout_w4
let iout_ua = iout_w4*1e6
let settle_pct = settle*100
echo "pump: window averages (uA) $&iout_w1 $&iout_w2 $&iout_w3 $&iout_w4"
echo "iout_settle_pct = $&settle_pct"
echo "iout_ua = $&iout_ua"
.endc
.end
