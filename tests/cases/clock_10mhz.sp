* 10 MHz clock with 1 ns edges behind a supply source
vteg teg 0 dc 0.8
rteg teg vin 10
rload vin 0 10k
vclock clk_int 0 pulse(0 0.8 100n 1n 1n 49n 100n)
.end
