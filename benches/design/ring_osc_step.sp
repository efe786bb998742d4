Ring oscillator cold start from a 1 us input step
* Run from the project root after `make corners netlists`, with CORNER, TEMP, VIN and
* the straps B2 B1 B0 (vin or 0) typed in place, as `make ring-step` does.
.include build/corners/CORNER.spice
.include build/spice/ring_osc.spice
.include build/spice/test_mux.spice
.temp TEMP
.options num_threads=1

* input step behind the source resistance
vteg teg 0 pwl(0 0 1u VIN)
rteg teg vin 10

* ring in field mode, loaded by the test mux
xosc vin 0 0 0 ftrim2 ftrim1 ftrim0 clk_int ring_osc
xmux vin 0 clk_int tclk test_en test_ext clk tmode_mux clk_mon test_mux
cclk clk 0 20f
cwire clk_int 0 9f
rtclk tclk 0 1meg
rtest_en test_en 0 1meg
rtest_ext test_ext 0 1meg
rftrim2 ftrim2 B2 1
rftrim1 ftrim1 B1 1
rftrim0 ftrim0 B0 1

.control
set num_threads=1
save v(clk_int)
tran 0.5n 30u 0 0.5n uic

* first full cycle, then the frequency in 2 us windows against the last one
let vh = VIN / 2
meas tran t_first when v(clk_int)=$&vh rise=2
let first_us = (t_first - 1u) * 1e6
echo "first cycle CORNER TEMP C VIN V: $&first_us us after the step"
foreach w 2 4 6 8 10 12 14 16 18 20 22 24 26 28
  let a = $w * 1u
  meas tran n1 when v(clk_int)=$&vh rise=1 from=$&a
  meas tran n2 when v(clk_int)=$&vh rise=5 from=$&a
  let f = 4 / (n2 - n1) / 1e6
  echo "window $w us: $&f MHz"
end
meas tran s1 when v(clk_int)=$&vh rise=1 from=28u
meas tran s2 when v(clk_int)=$&vh rise=11 from=28u
let fs = 10 / (s2 - s1) / 1e6
echo "settled CORNER TEMP C VIN V: $&fs MHz"
quit
.endc
.end
