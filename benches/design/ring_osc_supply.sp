Ring oscillator frequency over input and temperature, and input current when stopped
* Run from the project root by `make ring-supply`, which types the corner in place
* of CORNER and the corner's 27 C ftrim code on the three straps (B2 B1 B0 become
* vin or 0), after `make corners netlists`.
.include build/corners/CORNER.spice
.include build/spice/ring_osc.spice
.include build/spice/test_mux.spice
.options num_threads=1

* input behind the source resistance, stepped at time 0 (uic)
vteg teg 0 dc 0.80
rteg teg vin 10

* ring with pg held by a source, field mode, loaded by the test mux
xosc vin 0 pg 0 ftrim2 ftrim1 ftrim0 clk_int ring_osc
vpg pg 0 dc 0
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
save v(clk_int) i(vteg)
* the bias settles within 20 us from the step; ten periods after it
foreach t 0 27 70
  foreach v 0.70 0.80 1.00
    option temp=$t
    alter vteg dc = $v
    let vh = $v / 2
    tran 1n 30u 0 1n uic
    meas tran t1 when v(clk_int)=$&vh rise=1 from=20u
    meas tran t2 when v(clk_int)=$&vh rise=11 from=20u
    let f = 10 / (t2 - t1) / 1e6
    echo "frequency CORNER $t C $v V: $&f MHz"
    destroy all
  end
end

* from 0.55 V the bias takes longer; the run's own corner temperature
option temp=TEMP
alter vteg dc = 0.55
tran 1n 80u 0 1n uic
meas tran t1 when v(clk_int)=0.275 rise=1 from=60u
meas tran t2 when v(clk_int)=0.275 rise=6 from=60u
let f = 5 / (t2 - t1) / 1e6
echo "frequency CORNER TEMP C 0.55 V: $&f MHz"
destroy all

* stopped: pg held at the input from the step, so only the bias runs
foreach v 0.80 1.00
  option temp=TEMP
  alter vteg dc = $v
  alter vpg dc = $v
  tran 1n 30u 0 1n uic
  meas tran istop avg i(vteg) from=20u to=30u
  let ua = -istop * 1e6
  echo "stopped input current CORNER TEMP C $v V: $&ua uA"
  destroy all
end
quit
.endc
.end
