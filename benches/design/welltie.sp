Pump well-tie comparison, one stage
* Run from a folder whose corner.spice holds the models, .temp and the
* parameters vphi, fclk, vlo and vstep, with fclk also as a .csparam;
* make welltie writes it.
.include corner.spice
.param tper={1/fclk} tedge=2n tgap=4n

* non-overlapping phases with real edges
Vph1 ph1 0 pulse(0 {vphi} 0 tedge tedge {tper/2-tgap-2*tedge} {tper})
Vph2 ph2 0 pulse(0 {vphi} {tper/2} tedge tedge {tper/2-tgap-2*tedge} {tper})

* stage neighbours as sources behind 100 kohm
Vlo lo 0 dc {vlo}
Vhi hi 0 dc {vlo+vstep}
* tie: gate-drain node
Rlo_gd lo a_gd 100k
Rhi_gd c_gd hi 100k
Xca_gd a_gd ph1 sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1
Xcc_gd c_gd ph2 sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1
Vd_gd a_gd d_gd dc 0
Xm_gd d_gd d_gd c_gd b_gd sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdnw_gd 0 b_gd sky130_fd_pr__model__parasitic__diode_ps2dn area=109.5 perim=44.6
Vb_gd d_gd b_gd dc 0

* tie: fixed cathode
Rlo_cat lo a_cat 100k
Rhi_cat c_cat hi 100k
Xca_cat a_cat ph1 sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1
Xcc_cat c_cat ph2 sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1
Vd_cat a_cat d_cat dc 0
Xm_cat d_cat d_cat c_cat b_cat sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdnw_cat 0 b_cat sky130_fd_pr__model__parasitic__diode_ps2dn area=109.5 perim=44.6
Vb_cat c_cat b_cat dc 0

* tie: bulk switch
Rlo_sw lo a_sw 100k
Rhi_sw c_sw hi 100k
Xca_sw a_sw ph1 sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1
Xcc_sw c_sw ph2 sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1
Vd_sw a_sw d_sw dc 0
Xm_sw d_sw d_sw c_sw b_sw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdnw_sw 0 b_sw sky130_fd_pr__model__parasitic__diode_ps2dn area=109.5 perim=44.6
Vb_sw bs_sw b_sw dc 0
Xsa_sw bs_sw c_sw d_sw b_sw sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_sw bs_sw d_sw c_sw b_sw sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save i(Vd_gd) i(Vb_gd) i(Vd_cat) i(Vb_cat) i(Vd_sw) i(Vb_sw)
let tp = 1/fclk
let tstop = 40*tp
tran 0.5n $&tstop 0 0.5n
let t1 = 40*tp - 1n
let t0 = t1 - 4*tp

* blocking plateau of the last cycle, edges excluded
let tb0 = t1 - tp/2 + 3n
let tb1 = t1 - 7n

* charge over four cycles and on the blocking plateau, tie gd
let if_gd = (i(Vd_gd) + abs(i(Vd_gd)))/2
let ir_gd = (abs(i(Vd_gd)) - i(Vd_gd))/2
meas tran qnet_gd integ i(Vd_gd) from=$&t0 to=$&t1
meas tran qf_gd integ if_gd from=$&t0 to=$&t1
meas tran qr_gd integ ir_gd from=$&t0 to=$&t1
meas tran ib_gd avg i(Vb_gd) from=$&t0 to=$&t1
let qnet_fc_gd = qnet_gd/4*1e15
let reverse_gd = qr_gd/qf_gd
let ib_na_gd = ib_gd*1e9
echo "qnet_fc_gd = $&qnet_fc_gd"
echo "reverse_share_gd = $&reverse_gd"
echo "welltie_na_gd = $&ib_na_gd"
meas tran qb_gd integ i(Vd_gd) from=$&tb0 to=$&tb1
let blocking_gd = -qb_gd/qf_gd
echo "blocking_reverse_share_gd = $&blocking_gd"

* charge over four cycles and on the blocking plateau, tie cat
let if_cat = (i(Vd_cat) + abs(i(Vd_cat)))/2
let ir_cat = (abs(i(Vd_cat)) - i(Vd_cat))/2
meas tran qnet_cat integ i(Vd_cat) from=$&t0 to=$&t1
meas tran qf_cat integ if_cat from=$&t0 to=$&t1
meas tran qr_cat integ ir_cat from=$&t0 to=$&t1
meas tran ib_cat avg i(Vb_cat) from=$&t0 to=$&t1
let qnet_fc_cat = qnet_cat/4*1e15
let reverse_cat = qr_cat/qf_cat
let ib_na_cat = ib_cat*1e9
echo "qnet_fc_cat = $&qnet_fc_cat"
echo "reverse_share_cat = $&reverse_cat"
echo "welltie_na_cat = $&ib_na_cat"
meas tran qb_cat integ i(Vd_cat) from=$&tb0 to=$&tb1
let blocking_cat = -qb_cat/qf_cat
echo "blocking_reverse_share_cat = $&blocking_cat"

* charge over four cycles and on the blocking plateau, tie sw
let if_sw = (i(Vd_sw) + abs(i(Vd_sw)))/2
let ir_sw = (abs(i(Vd_sw)) - i(Vd_sw))/2
meas tran qnet_sw integ i(Vd_sw) from=$&t0 to=$&t1
meas tran qf_sw integ if_sw from=$&t0 to=$&t1
meas tran qr_sw integ ir_sw from=$&t0 to=$&t1
meas tran ib_sw avg i(Vb_sw) from=$&t0 to=$&t1
let qnet_fc_sw = qnet_sw/4*1e15
let reverse_sw = qr_sw/qf_sw
let ib_na_sw = ib_sw*1e9
echo "qnet_fc_sw = $&qnet_fc_sw"
echo "reverse_share_sw = $&reverse_sw"
echo "welltie_na_sw = $&ib_na_sw"
meas tran qb_sw integ i(Vd_sw) from=$&tb0 to=$&tb1
let blocking_sw = -qb_sw/qf_sw
echo "blocking_reverse_share_sw = $&blocking_sw"

.endc
.end
