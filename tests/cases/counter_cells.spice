* Stand-ins for the test-mode path: a 10 MHz ring and linear followers
.subckt ring_osc vin vss pg tmode ftrim2 ftrim1 ftrim0 clk_int
vclock clock vss pulse(0 0.8 37n 2n 2n 48n 100n)
rclock clock clk_int 100
cclock clk_int vss 10f
.ends ring_osc

.subckt test_mux vin vss clk_int tclk test_en test_ext clk tmode clk_mon
bmon clk_mon vss v=v(clk_int)
bclk clk vss v=v(clk_int)
rtmode tmode vss 1meg
.ends test_mux

.subckt level_shifter vin vddio vss in out
bout drive vss v=v(vddio)*v(in)/0.8
rout drive out 100
.ends level_shifter
