Dickson pump rise and output current, typical
.include build/corners/tt.spice
.include build/spice/clock_driver.spice
.include build/spice/dickson.spice
.temp 27

.param vteg=0.80 fclk=10e6

* input behind the source resistance
Vteg teg 0 dc {vteg}
Rteg teg vin 10

* vin-level clock with 2 ns edges
Vclk clksrc 0 pulse(0 {vteg} 0 2n 2n {0.5/fclk-2n} {1/fclk})
Rclk clksrc clk 200

Vpg pg 0 dc 0
Xdrv vin 0 clk pg ph1 ph2 clock_driver
Xpump vin ph1 ph2 vout 0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 dickson

* storage and load
Cstore vout 0 20p
Iload vout 0 dc 1u

.control
set num_threads=1
save vout v(vin) i(Vteg)
foreach v 0.80 0.70
  alterparam vteg=$v
  reset
  echo "pump: rising from 0 V at vin $v V"
  tran 2n 40u 0 2n uic
  meas tran t170 when v(vout)=1.70 rise=1
  meas tran t185 when v(vout)=1.85 rise=1
  let t170_us = t170*1e6
  let t185_us = t185*1e6
  echo "vin = $v  t_1v70_us = $&t170_us  t_1v85_us = $&t185_us"
  meas tran vfinal avg v(vout) from=38u to=40u
  echo "vin = $v  vout_40us_v = $&vfinal"
  destroy all
end
.endc
.end
