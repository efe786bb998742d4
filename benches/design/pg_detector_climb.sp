Power-good detector on climbs of vout
* corner.spice holds the models, .temp, the trim code (code) and the fastest climb of
* vout that the recovery bench printed at that corner (rate, V/us)
.include corner.spice
.include ../../spice/pg_detector.spice

* slow climb (0 to 1.8 V in 50 us) and fast climb (5 us) through 1 kohm
vslow dslow 0 pwl(0 0 50u 1.8 80u 1.8)
rslow dslow vslow 1k
xslow vslow 0 t3s t2s t1s t0s pgslow pg_detector
cslow pgslow 0 30f
vfast dfast 0 pwl(0 0 5u 1.8 80u 1.8)
rfast dfast vfast 1k
xfast vfast 0 t3f t2f t1f t0f pgfast pg_detector
cfast pgfast 0 30f

* climb that stalls at 1.0 V for 20 us, as the pump does when it hunts
vpause dpause 0 pwl(0 0 10u 1.0 30u 1.0 38u 1.8 80u 1.8)
rpause dpause vpause 1k
xpause vpause 0 t3p t2p t1p t0p pgpause pg_detector
cpause pgpause 0 30f

* climb from 0 V at the fastest rate of the chain
vrapid drapid 0 pwl(0 0 {2.0 / rate * 1u} 2.0 80u 2.0)
rrapid drapid vrapid 1k
xrapid vrapid 0 t3r t2r t1r t0r pgrapid pg_detector
crapid pgrapid 0 30f

* regulation at 1.75 V, vout collapsed for 2 us, then the same climb
vafter dafter 0 pwl(0 0 10u 1.75 30u 1.75 30.02u 0 32u 0 {32u + 2.0 / rate * 1u} 2.0 80u 2.0)
rafter dafter vafter 1k
xafter vafter 0 t3a t2a t1a t0a pgafter pg_detector
cafter pgafter 0 30f

* trim code as straps to each instance's own vout
.param b3={floor(code/8)%2} b2={floor(code/4)%2} b1={floor(code/2)%2} b0={code%2}
et3s t3s 0 vslow 0 {b3}
et2s t2s 0 vslow 0 {b2}
et1s t1s 0 vslow 0 {b1}
et0s t0s 0 vslow 0 {b0}
et3f t3f 0 vfast 0 {b3}
et2f t2f 0 vfast 0 {b2}
et1f t1f 0 vfast 0 {b1}
et0f t0f 0 vfast 0 {b0}
et3p t3p 0 vpause 0 {b3}
et2p t2p 0 vpause 0 {b2}
et1p t1p 0 vpause 0 {b1}
et0p t0p 0 vpause 0 {b0}
et3r t3r 0 vrapid 0 {b3}
et2r t2r 0 vrapid 0 {b2}
et1r t1r 0 vrapid 0 {b1}
et0r t0r 0 vrapid 0 {b0}
et3a t3a 0 vafter 0 {b3}
et2a t2a 0 vafter 0 {b2}
et1a t1a 0 vafter 0 {b1}
et0a t0a 0 vafter 0 {b0}

.control
set num_threads=1
save v(vslow) v(pgslow) v(vfast) v(pgfast) v(vpause) v(pgpause) v(vrapid) v(pgrapid)
+ v(vafter) v(pgafter)
echo "climb: slow, fast, stalled, fastest and after a collapse"
tran 5n 80u uic

* find pg assertion on each climb
let halfslow = v(vslow) / 2
let halffast = v(vfast) / 2
let halfpause = v(vpause) / 2
let halfrapid = v(vrapid) / 2
let halfafter = v(vafter) / 2
meas tran tslow when v(pgslow)=halfslow rise=1
meas tran tfast when v(pgfast)=halffast rise=1
meas tran tpause when v(pgpause)=halfpause rise=1
meas tran trapid when v(pgrapid)=halfrapid rise=1
meas tran tafter when v(pgafter)=halfafter rise=1 from=32u
meas tran vslow_at_pg find v(vslow) at=tslow
meas tran vfast_at_pg find v(vfast) at=tfast
meas tran vpause_at_pg find v(vpause) at=tpause
meas tran vrapid_at_pg find v(vrapid) at=trapid
meas tran vafter_at_pg find v(vafter) at=tafter

* report the highest pg seen before vout reaches 1.5 V
meas tran tslow15 when v(vslow)=1.5 rise=1
meas tran tfast15 when v(vfast)=1.5 rise=1
meas tran trapid15 when v(vrapid)=1.5 rise=1
meas tran tafter05 when v(vafter)=0.5 rise=2
meas tran tafter15 when v(vafter)=1.5 rise=2
meas tran pgslow_max max v(pgslow) from=0 to=tslow15
meas tran pgfast_max max v(pgfast) from=0 to=tfast15
meas tran pgrapid_max max v(pgrapid) from=0 to=trapid15
meas tran pgafter_max max v(pgafter) from=tafter05 to=tafter15
echo "climb: done"
.endc
.end
