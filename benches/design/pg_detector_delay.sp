Power-good detector delay, ss 0 C, trimmed code 4
.include build/corners/ss.spice
.include build/spice/pg_detector.spice
.temp 0

* climb to just below the threshold, step 40 mV across it, then drop below the falling one
vdrive drive 0 pwl(0 1.40 10u 1.68 30u 1.68 30.01u 1.72 50u 1.72 50.01u 1.60 70u 1.60)
rdrive drive vout 1k
xpg vout 0 pgtrim3 pgtrim2 pgtrim1 pgtrim0 pg pg_detector
cpg pg 0 30f

* code 4 (0100), the ss code from pg_trim
rpgtrim3 pgtrim3 0 1
rpgtrim2 vout pgtrim2 1
rpgtrim1 pgtrim1 0 1
rpgtrim0 pgtrim0 0 1

.control
set num_threads=1
save v(vout) v(pg) i(vdrive)
echo "delay: 40 mV step up at 30 us, down to 1.60 V at 50 us"
tran 1n 70u

* time from each step to the pg edge
let half = v(vout) / 2
meas tran trise when v(pg)=half rise=1 from=29u
meas tran tfall when v(pg)=half fall=1 from=49u
let rise_delay_ns = (trise - 30u) * 1e9
let fall_delay_ns = (tfall - 50u) * 1e9
print rise_delay_ns fall_delay_ns

* current from vout with pg low and high
meas tran ilow avg i(vdrive) from=20u to=30u
meas tran ihigh avg i(vdrive) from=40u to=50u
echo "delay: done"
.endc
.end
