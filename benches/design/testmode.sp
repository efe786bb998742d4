* Test-mode pads against the vin domain
* The sign-off supplies models, cells, vdd (vin) and vddio: make testmode.
.param vlevel={vdd} violevel={vddio}
.csparam vlevel={vlevel}
.csparam violevel={violevel}
.options num_threads=1

* supplies and the ring clock through a real source impedance
vin vin 0 {vlevel}
vio vddio 0 {violevel}
vring ring 0 pulse(0 {vlevel} 7n 2n 2n 48n 100n)
rring ring clk_int 1k

* tester pads through 50 ohm, tclk at 13 MHz so it never lines up with the ring
vte te 0 {violevel}
rte te test_en 50
vext ext 0 0
rext ext test_ext 50
vtclk tester 0 pulse(0 {violevel} 0 1n 1n 37.5n 77n)
rtclk tester tclk 50

xmux vin 0 clk_int tclk test_en test_ext clk tmode clk_mon test_mux
xshift vin vddio 0 clk_mon clk_out level_shifter
* clock driver input and wire, counter input and pad
cclk clk 0 20f
cout clk_out 0 2p

.control
set num_threads=1

* test mode with the ring clock: clk follows clk_int
tran 0.1n 1.2u
meas tran ring_period trig v(clk) val=vlevel/2 rise=5 targ v(clk) val=vlevel/2 rise=6
meas tran ring_delay trig v(clk_int) val=vlevel/2 rise=5 targ v(clk) val=vlevel/2 rise=5
meas tran out_period trig v(clk_out) val=violevel/2 rise=5 targ v(clk_out) val=violevel/2 rise=6
meas tran vin_current avg i(vin) from=0.4u to=1.17u
meas tran tclk_current avg i(vtclk) from=0.4u to=1.17u
meas tran tclk_peak max i(vtclk) from=0.4u to=1.17u

* tester clock selected
alter vext dc=$&violevel
tran 0.1n 1.2u
meas tran tester_period trig v(clk) val=vlevel/2 rise=5 targ v(clk) val=vlevel/2 rise=6
meas tran tester_out_period trig v(clk_out) val=violevel/2 rise=5 targ v(clk_out) val=violevel/2 rise=6

* field mode, pads open and vddio at 0 V
alter vio dc=0
alter rte=1e9
alter rext=1e9
alter rtclk=1e9
tran 0.1n 1.2u
meas tran field_period trig v(clk) val=vlevel/2 rise=5 targ v(clk) val=vlevel/2 rise=6
meas tran field_out_max max v(clk_out) from=0.4u to=1.2u
meas tran field_tmode_max max v(tmode) from=0.4u to=1.2u
meas tran field_vin_current avg i(vin) from=0.4u to=1.17u

* vin at 0 V while the tester runs
alter vin dc=0
alter @vring[pulse] = [ 0 0 7n 2n 2n 48n 100n ]
alter vio dc=$&violevel
alter rte=50
alter rext=50
alter rtclk=50
tran 0.1n 1.2u
meas tran dead_vin_current avg i(vin) from=0.4u to=1.17u
meas tran dead_vin_swing pp i(vin) from=0.4u to=1.17u
meas tran dead_vin_max max v(vin) from=0.4u to=1.17u
.endc
.end
