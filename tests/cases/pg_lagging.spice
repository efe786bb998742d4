* Stand-in detector that sees vout through a 2 us lag: 1.5 V + 25 mV per code
.subckt pg_detector vout vss t3 t2 t1 t0 pg
bcode code vss v=8*(v(t3)>0.5*v(vout)) + 4*(v(t2)>0.5*v(vout)) + 2*(v(t1)>0.5*v(vout)) + (v(t0)>0.5*v(vout))
bsense sense_in vss v=v(vout)
rlag sense_in sense 2meg
clag sense vss 1p
bpg pg vss v=0.5*v(vout)*(1+tanh((v(sense)-1.51-0.025*v(code))/0.002))
.ends
