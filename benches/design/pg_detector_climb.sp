Power-good detector on climbs from 0 V, tt 27 C
.include build/corners/tt.spice
.include build/spice/pg_detector.spice
.temp 27

* slow climb (0 to 1.8 V in 50 us) and fast climb (5 us) through 1 kohm
vslow dslow 0 pwl(0 0 50u 1.8 60u 1.8)
rslow dslow vslow 1k
xslow vslow 0 t3s t2s t1s t0s pgslow pg_detector
cslow pgslow 0 30f
vfast dfast 0 pwl(0 0 5u 1.8 60u 1.8)
rfast dfast vfast 1k
xfast vfast 0 t3f t2f t1f t0f pgfast pg_detector
cfast pgfast 0 30f

* climb that stalls at 1.0 V for 20 us, as the pump does when it hunts
vpause dpause 0 pwl(0 0 10u 1.0 30u 1.0 38u 1.8 60u 1.8)
rpause dpause vpause 1k
xpause vpause 0 t3p t2p t1p t0p pgpause pg_detector
cpause pgpause 0 30f

* trim code as straps (tt 7, ss 4, ff 11 from pg_trim)
.param code=7
rt3s t3s 0 r={(floor(code/8)%2) ? 1e12 : 1}
rt3sh vslow t3s r={(floor(code/8)%2) ? 1 : 1e12}
rt2s t2s 0 r={(floor(code/4)%2) ? 1e12 : 1}
rt2sh vslow t2s r={(floor(code/4)%2) ? 1 : 1e12}
rt1s t1s 0 r={(floor(code/2)%2) ? 1e12 : 1}
rt1sh vslow t1s r={(floor(code/2)%2) ? 1 : 1e12}
rt0s t0s 0 r={(code%2) ? 1e12 : 1}
rt0sh vslow t0s r={(code%2) ? 1 : 1e12}
rt3f t3f 0 r={(floor(code/8)%2) ? 1e12 : 1}
rt3fh vfast t3f r={(floor(code/8)%2) ? 1 : 1e12}
rt2f t2f 0 r={(floor(code/4)%2) ? 1e12 : 1}
rt2fh vfast t2f r={(floor(code/4)%2) ? 1 : 1e12}
rt1f t1f 0 r={(floor(code/2)%2) ? 1e12 : 1}
rt1fh vfast t1f r={(floor(code/2)%2) ? 1 : 1e12}
rt0f t0f 0 r={(code%2) ? 1e12 : 1}
rt0fh vfast t0f r={(code%2) ? 1 : 1e12}
rt3p t3p 0 r={(floor(code/8)%2) ? 1e12 : 1}
rt3ph vpause t3p r={(floor(code/8)%2) ? 1 : 1e12}
rt2p t2p 0 r={(floor(code/4)%2) ? 1e12 : 1}
rt2ph vpause t2p r={(floor(code/4)%2) ? 1 : 1e12}
rt1p t1p 0 r={(floor(code/2)%2) ? 1e12 : 1}
rt1ph vpause t1p r={(floor(code/2)%2) ? 1 : 1e12}
rt0p t0p 0 r={(code%2) ? 1e12 : 1}
rt0ph vpause t0p r={(code%2) ? 1 : 1e12}

.control
set num_threads=1
save v(vslow) v(pgslow) v(vfast) v(pgfast) v(vpause) v(pgpause)
echo "climb: slow, fast and stalled ramps from 0 V"
tran 5n 60u uic

* find pg assertion on each climb
let halfslow = v(vslow) / 2
let halffast = v(vfast) / 2
meas tran tslow when v(pgslow)=halfslow rise=1
meas tran tfast when v(pgfast)=halffast rise=1
meas tran vslow_at_pg find v(vslow) at=tslow
meas tran vfast_at_pg find v(vfast) at=tfast
let halfpause = v(vpause) / 2
meas tran tpause when v(pgpause)=halfpause rise=1
meas tran vpause_at_pg find v(vpause) at=tpause

* report the highest pg seen before vout reaches 1.5 V
meas tran tslow15 when v(vslow)=1.5 rise=1
meas tran tfast15 when v(vfast)=1.5 rise=1
meas tran pgslow_max max v(pgslow) from=0 to=tslow15
meas tran pgfast_max max v(pgfast) from=0 to=tfast15
echo "climb: done"
.endc
.end
