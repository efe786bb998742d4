Ring oscillator stop and restart at typical
* Run from /work/main after `make corners netlists`.
* Change the corner include, .temp, vteg and the ftrim straps for other corners
* (27 C codes: tt 3, ss 5, ff 2).
.include build/corners/tt.spice
.include build/spice/ring_osc.spice
.include build/spice/test_mux.spice
.temp 27
.options num_threads=1

* input behind the source resistance
vteg teg 0 dc 0.80
rteg teg vin 10

* ring with pg from the vout domain, field mode
xosc vin 0 pg tmode ftrim2 ftrim1 ftrim0 clk_int ring_osc
vpg pg 0 pwl(0 0 3.013u 0 3.018u 1.95 5.5u 1.95 5.505u 0)
vtmode tmode 0 0

* trim code 3 on straps
rftrim2 ftrim2 0 1
rftrim1 ftrim1 vin 1
rftrim0 ftrim0 vin 1

* test mux, clock driver input and wire
xmux vin 0 clk_int tclk test_en test_ext clk tmode_mux clk_mon test_mux
cclk clk 0 20f
cwire clk_int 0 9f
rtclk tclk 0 1meg
rtest_en test_en 0 1meg
rtest_ext test_ext 0 1meg

.control
set num_threads=1
save v(clk_int) v(pg) i(vteg)
tran 0.2n 8u 0 0.2n uic

* last clock edge before pg, restart after pg falls, stopped level and current
meas tran t_pg_fall when v(pg)=0.975 fall=1
meas tran t_restart when v(clk_int)=0.4 cross=last
meas tran t_first when v(clk_int)=0.4 rise=1 from=5.5u
let restart_ns = (t_first - t_pg_fall) * 1e9
meas tran clk_stopped_max max v(clk_int) from=4u to=5.4u
meas tran i_stopped avg i(vteg) from=4.5u to=5.4u
meas tran t_r1 when v(clk_int)=0.4 rise=1 from=6u
meas tran t_r2 when v(clk_int)=0.4 rise=9 from=6u
let f_mhz = 8 / (t_r2 - t_r1) / 1e6
print restart_ns clk_stopped_max i_stopped f_mhz
.endc
.end
