* Stand-in detector with a known threshold of 1.5 V + 25 mV per code + 10 mV
.subckt pg_detector vout vss t3 t2 t1 t0 pg
bcode code vss v=8*(v(t3)>0.5*v(vout)) + 4*(v(t2)>0.5*v(vout)) + 2*(v(t1)>0.5*v(vout)) + (v(t0)>0.5*v(vout))
bpg pg vss v=0.5*v(vout)*(1+tanh((v(vout)-1.51-0.025*v(code))/0.002))
.ends
