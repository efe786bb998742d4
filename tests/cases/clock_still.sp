* clock that never starts
vteg teg 0 dc 0.8
rteg teg vin 10
rload vin 0 10k
vclock clk_int 0 dc 0
.end
