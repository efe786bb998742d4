* siccoldstart top level

.subckt coldstart vin vout vss pg ftrim2 ftrim1 ftrim0 pgtrim3 pgtrim2 pgtrim1 pgtrim0
+ vddio test_en test_ext tclk clk_out

* clock source and test path
xosc vin vss pg tmode ftrim2 ftrim1 ftrim0 clk_int ring_osc
xmux vin vss clk_int tclk test_en test_ext clk tmode clk_mon test_mux
xshift vin vddio vss clk_mon clk_out level_shifter

* pump
xdrive vin vss clk pg ph1 ph2 clock_driver
xpump vin ph1 ph2 vout vss n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18
+ n19 n20 n21 n22 n23 n24 dickson

* power-good
xdetect vout vss pgtrim3 pgtrim2 pgtrim1 pgtrim0 pg pg_detector

* Pre-layout wire and well loads, from the area and fringe coefficients of the
* kit's Magic extraction rules (aF/um2, aF/um to substrate): metal1 25.78 and
* 40.57, metal2 17.5 and 37.76, metal3 12.37 and 40.99. Each stays until its
* block is drawn and extracted.

* Phases: the route from the driver to the chain, 500 um by 2 um of metal2.
* The chain's own plates, buses and stage nodes come from its extraction.
cw_ph1 ph1 vss 55f
cw_ph2 ph2 vss 55f

* Supplies: 1000 um by 3 um of metal2 for vin, 100 um by 2 um for vout
cw_vin vin vss 128f
cw_vout vout vss 11f

* Signals: 200 um by 0.3 um of metal1 for pg, 100 um for the clocks and modes
cw_pg pg vss 18f
cw_clk_int clk_int vss 9f
cw_clk clk vss 9f
cw_tmode tmode vss 9f
cw_clk_mon clk_mon vss 9f
cw_clk_out clk_out vss 9f
.ends coldstart
