Power-good detector thresholds and delay on ramps, ff 70 C
.include build/corners/ff.spice
.include build/spice/pg_detector.spice
.temp 70

* slow triangle at 5 mV/us, as in pg_trim
vslow dslow 0 pwl(0 1.4 2u 1.4 122u 2.0 124u 2.0 244u 1.4)
rslow dslow vslow 1k
xslow vslow 0 t3 t2 t1 t0 pgslow pg_detector
cslow pgslow 0 30f

* regulation ramp, 1 V/us up and 50 mV/us down
vfast dfast 0 pwl(0 1.4 2u 1.4 2.6u 2.0 4.6u 2.0 16.6u 1.4)
rfast dfast vfast 1k
xfast vfast 0 t3f t2f t1f t0f pgfast pg_detector
cfast pgfast 0 30f

* code 11 (1011), the ff code from pg_trim
.param code=11
.param b3={floor(code/8)%2} b2={floor(code/4)%2} b1={floor(code/2)%2} b0={code%2}
et3 t3 0 vslow 0 {b3}
et2 t2 0 vslow 0 {b2}
et1 t1 0 vslow 0 {b1}
et0 t0 0 vslow 0 {b0}
et3f t3f 0 vfast 0 {b3}
et2f t2f 0 vfast 0 {b2}
et1f t1f 0 vfast 0 {b1}
et0f t0f 0 vfast 0 {b0}

.control
set num_threads=1
save v(vslow) v(pgslow) v(vfast) v(pgfast) i(vslow)
echo "ramp: triangle and regulation ramp"
tran 10n 244u

* thresholds where pg crosses vout/2
let halfslow = v(vslow) / 2
let halffast = v(vfast) / 2
meas tran trs when v(pgslow)=halfslow rise=1
meas tran tfs when v(pgslow)=halfslow fall=1
meas tran trf when v(pgfast)=halffast rise=1
meas tran tff when v(pgfast)=halffast fall=1
meas tran rise_slow find v(vslow) at=trs
meas tran fall_slow find v(vslow) at=tfs
meas tran rise_fast find v(vfast) at=trf
meas tran fall_fast find v(vfast) at=tff

* delay from the overshoot past the slow threshold
let hysteresis_mv = (rise_slow - fall_slow) * 1000
let rise_delay_ns = (rise_fast - rise_slow) * 1000
let fall_delay_ns = (fall_slow - fall_fast) / 0.05 * 1000
print hysteresis_mv rise_delay_ns fall_delay_ns

* current from vout inside the 1.40 to 1.95 V window
meas tran tup0 when v(vslow)=1.4005 rise=1
meas tran tup1 when v(vslow)=1.95 rise=1
meas tran tdn0 when v(vslow)=1.95 fall=1
meas tran tdn1 when v(vslow)=1.4005 fall=1
meas tran iup avg i(vslow) from=tup0 to=tup1
meas tran idn avg i(vslow) from=tdn0 to=tdn1
let window_na = -(iup + idn) / 2 * 1e9
print window_na
echo "ramp: done"
.endc
.end
