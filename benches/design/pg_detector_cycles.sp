Power-good detector on repeated regulation cycles and a single fast ramp, ff 70 C
.include build/corners/ff.spice
.include build/spice/pg_detector.spice
.temp 70

* trim code as vout-level straps, and the ramp rate of the single ramp
.param code=11 rate=1e6
.param b3={floor(code/8)%2} b2={floor(code/4)%2} b1={floor(code/2)%2} b0={code%2}

* reference: slow ramp at 5 mV/us from 1.60 V gives the static rising threshold
vref dref 0 pwl(0 1.6 2u 1.6 42u 1.8)
rref dref vref 1k
xref vref 0 r3 r2 r1 r0 pgref pg_detector
cref pgref 0 30f
er3 r3 0 vref 0 {b3}
er2 r2 0 vref 0 {b2}
er1 r1 0 vref 0 {b1}
er0 r0 0 vref 0 {b0}

* cycles: vout rises at 0.5 V/us from 1.50 V while pg is low and falls at 0.05 V/us while it is high
* The integrator starts after 10 ns, so the operating point holds the detector settled at 1.50 V.
cramp ramp 0 1p
rramp ramp 0 1e12
bramp 0 ramp i = time > 10n ? (v(pgcyc) > v(vcyc) / 2 ? -0.05e-6 : 0.5e-6) : 0
bcyc dcyc 0 v = 1.5 + v(ramp)
rcyc dcyc vcyc 1k
xcyc vcyc 0 c3 c2 c1 c0 pgcyc pg_detector
ccyc pgcyc 0 30f
ec3 c3 0 vcyc 0 {b3}
ec2 c2 0 vcyc 0 {b2}
ec1 c1 0 vcyc 0 {b1}
ec0 c0 0 vcyc 0 {b0}

* single ramp from 1.50 V at the given rate
vsingle dsingle 0 pwl(0 1.5 2u 1.5 {2u + 0.5 / rate} 2.0)
rsingle dsingle vsingle 1k
xsingle vsingle 0 s3 s2 s1 s0 pgsingle pg_detector
csingle pgsingle 0 30f
es3 s3 0 vsingle 0 {b3}
es2 s2 0 vsingle 0 {b2}
es1 s1 0 vsingle 0 {b1}
es0 s0 0 vsingle 0 {b0}

.control
set num_threads=1
save v(vref) v(pgref) v(vcyc) v(pgcyc) v(vsingle) v(pgsingle) i(bcyc)
echo "cycles: slow reference, five regulation cycles, single ramp"
tran 1n 42u

* static rising threshold
let halfref = v(vref) / 2
meas tran tref when v(pgref)=halfref rise=1
meas tran threshold find v(vref) at=tref

* thresholds and peaks of each cycle
let halfcyc = v(vcyc) / 2
meas tran tr1 when v(pgcyc)=halfcyc rise=1
meas tran tr2 when v(pgcyc)=halfcyc rise=2
meas tran tr3 when v(pgcyc)=halfcyc rise=3
meas tran tr4 when v(pgcyc)=halfcyc rise=4
meas tran tr5 when v(pgcyc)=halfcyc rise=5
meas tran tf5 when v(pgcyc)=halfcyc fall=5
meas tran rise1 find v(vcyc) at=tr1
meas tran rise2 find v(vcyc) at=tr2
meas tran rise3 find v(vcyc) at=tr3
meas tran rise4 find v(vcyc) at=tr4
meas tran rise5 find v(vcyc) at=tr5
meas tran fall5 find v(vcyc) at=tf5
meas tran peak max v(vcyc) from=tr1 to=tf5
meas tran low min v(vcyc) from=tr1 to=tf5
* the first cycle starts from the settled 1.50 V, so the spread is taken over cycles 2 to 5
let rises = vector(4)
let rises[0] = rise2
let rises[1] = rise3
let rises[2] = rise4
let rises[3] = rise5
let spread_mv = (vecmax(rises) - vecmin(rises)) * 1000
let overshoot_mv = (peak - threshold) * 1000
echo "spread_mv = $&spread_mv overshoot_mv = $&overshoot_mv"

* single ramp delay from the static threshold
let halfsingle = v(vsingle) / 2
meas tran tsingle when v(pgsingle)=halfsingle rise=1
meas tran vsingle_at_pg find v(vsingle) at=tsingle
let delay_ns = (vsingle_at_pg - threshold) / 1e6 * 1e9
echo "delay_ns = $&delay_ns at 1 V/us"

* current from vout over whole cycles
meas tran icycle avg i(bcyc) from=tr1 to=tr5
let cycle_na = -icycle * 1e9
echo "cycle_na = $&cycle_na"
echo "cycles: done"
.endc
.end
