* boost start-up, level and ripple with its real load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/boost.spice
.include ../build/netlists/bridge_bias.spice

* supplies, vcm and bias currents ramp from zero in 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcm vcm_src 0 pwl(0 0 1u 0.9)
Rcm vcm_src vcm 20
Ccm vcm 0 10p
Vp sp 0 pwl(0 0 1u 0.9)
Vn sn 0 pwl(0 0 1u 0.9)
Rp sp inp 50
Rn sn inn 50
Ibo ibo 0 pwl(0 0 1u 5u)
Ibb ibb 0 pwl(0 0 1u 10u)

* pump pulses from the sequencer, 8 ns once every 64 ns from 1 us
Vpump pump_src 0 pulse(0 {vdd} 1u 0.2n 0.2n 7.8n 64n)
Rpump pump_src pump 1k

Xbo vdd 0 pump vcm vboost ibo boost
Xbb vdd 0 vboost vgh inp inn ibb bridge_bias

* level shifters of the sampler and the mdac: 0.8 pC at each phase change (one pump period
* after the strobe) and 5 uA, both starting with the pump so that vboost is never pulled below zero
Ils vboost 0 pulse(0 0.4m 1.008u 0.2n 0.2n 1.8n 64n)
Rls vboost lsdc 370k
Sls lsdc 0 vdd_ok 0 sw_ls
Vok vdd_ok 0 pwl(0 0 0.99u 0 1u 1)
.model sw_ls sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
save v(vgh) v(ibo) v(pump) v(vboost) v(vcm) v(vdd) v(xbo.above) v(xbo.bd1) v(xbo.bd2) v(xbo.bd3) v(xbo.bot_b) v(xbo.bot_s) v(xbo.ch_on) v(xbo.ck) v(xbo.db1) v(xbo.db10) v(xbo.db11) v(xbo.db12) v(xbo.db13) v(xbo.db14) v(xbo.db15) v(xbo.db16) v(xbo.db17) v(xbo.db2) v(xbo.db3) v(xbo.db4) v(xbo.db5) v(xbo.db6) v(xbo.db7) v(xbo.db8) v(xbo.db9) v(xbo.dt1) v(xbo.dt10) v(xbo.dt11) v(xbo.dt12) v(xbo.dt13) v(xbo.dt14) v(xbo.dt15) v(xbo.dt16) v(xbo.dt17) v(xbo.dt18) v(xbo.dt2) v(xbo.dt3) v(xbo.dt4) v(xbo.dt5) v(xbo.dt6) v(xbo.dt7) v(xbo.dt8) v(xbo.dt9) v(xbo.fb) v(xbo.fbl) v(xbo.fbr) v(xbo.fly_b) v(xbo.fly_s) v(xbo.gch) v(xbo.gd1) v(xbo.gd2) v(xbo.gtb) v(xbo.gtr) v(xbo.Il_x) v(xbo.k_o1) v(xbo.k_o2) v(xbo.k_s) v(xbo.k_x1) v(xbo.k_x2) v(xbo.la1) v(xbo.la2) v(xbo.lift) v(xbo.lift_b) v(xbo.lq) v(xbo.lq_b) v(xbo.nb) v(xbo.Nch_x) v(xbo.Ng_x) v(xbo.Ntr_x) v(xbo.om) v(xbo.pg) v(xbo.pump_b) v(xbo.pump_g) v(xbo.ra) v(xbo.rb) v(xbo.rdy) v(xbo.rn) v(xbo.rt) v(xbo.start) v(xbo.start_b) v(xbo.tail_l) v(xbo.tr_on) v(xbo.vddb)
tran 0.1n 6u 0 0.5n

* level and ripple over the last microsecond
meas tran vboost_avg avg v(vboost) from=5u to=6u
meas tran vboost_max max v(vboost) from=5u to=6u
meas tran vboost_min min v(vboost) from=5u to=6u
let vboost_mv = vboost_avg * 1000
let ripple_mv = (vboost_max - vboost_min) * 1000
echo "vboost_mv = $&vboost_mv"
echo "ripple_mv = $&ripple_mv"

* settling into 1.85 V +-3 %, from the first pump pulse
let band = 0.0555
let deviation = abs(v(vboost) - 1.85)
meas tran deviation_end find deviation at=6u
meas tran t_settle when deviation=0.0555 cross=last
if deviation_end < band
  let settle_us = (t_settle - 1u) * 1e6
else
  echo "boost: vboost ends outside its band"
  let settle_us = 1000
end
echo "settle_us = $&settle_us"

* largest voltage between any two terminals of any boost device, over the whole run. Every
* device of the boost must stand in one of these lists, or its stress goes unchecked.
set divider = ( v(xbo.dt1)-v(vboost) v(xbo.dt1) v(vboost) v(xbo.dt1)-v(xbo.dt2) v(xbo.dt2) v(xbo.dt2)-v(xbo.dt3) v(xbo.dt3) v(xbo.dt3)-v(xbo.dt4) v(xbo.dt4) v(xbo.dt4)-v(xbo.dt5) v(xbo.dt5) v(xbo.dt5)-v(xbo.dt6) v(xbo.dt6) v(xbo.dt6)-v(xbo.dt7) v(xbo.dt7) v(xbo.dt7)-v(xbo.dt8) v(xbo.dt8) v(xbo.dt8)-v(xbo.dt9) v(xbo.dt9) v(xbo.dt10)-v(xbo.dt9) v(xbo.dt10) v(xbo.dt10)-v(xbo.dt11) v(xbo.dt11) v(xbo.dt11)-v(xbo.dt12) v(xbo.dt12) v(xbo.dt12)-v(xbo.dt13) v(xbo.dt13) v(xbo.dt13)-v(xbo.dt14) v(xbo.dt14) v(xbo.dt14)-v(xbo.dt15) v(xbo.dt15) v(xbo.dt15)-v(xbo.dt16) v(xbo.dt16) v(xbo.dt16)-v(xbo.dt17) v(xbo.dt17) v(xbo.dt17)-v(xbo.dt18) v(xbo.dt18) v(xbo.dt18)-v(xbo.fb) v(xbo.fb) v(xbo.db1)-v(xbo.fb) v(xbo.db1) v(xbo.db1)-v(xbo.db2) v(xbo.db2) v(xbo.db2)-v(xbo.db3) v(xbo.db3) v(xbo.db3)-v(xbo.db4) v(xbo.db4) v(xbo.db4)-v(xbo.db5) v(xbo.db5) v(xbo.db5)-v(xbo.db6) v(xbo.db6) v(xbo.db6)-v(xbo.db7) v(xbo.db7) v(xbo.db7)-v(xbo.db8) v(xbo.db8) v(xbo.db8)-v(xbo.db9) v(xbo.db9) v(xbo.db10)-v(xbo.db9) v(xbo.db10) v(xbo.db10)-v(xbo.db11) v(xbo.db11) v(xbo.db11)-v(xbo.db12) v(xbo.db12) v(xbo.db12)-v(xbo.db13) v(xbo.db13) v(xbo.db13)-v(xbo.db14) v(xbo.db14) v(xbo.db14)-v(xbo.db15) v(xbo.db15) v(xbo.db15)-v(xbo.db16) v(xbo.db16) v(xbo.db16)-v(xbo.db17) v(xbo.db17) v(xbo.fb)-v(vboost) )
set comparator = ( v(xbo.pump_b)-v(xbo.pump_g) v(xbo.pump_b)-v(xbo.vddb) v(xbo.pump_g)-v(xbo.vddb) v(xbo.pump_b) v(xbo.pump_g) v(xbo.ck)-v(xbo.pump_b) v(xbo.ck)-v(xbo.vddb) v(xbo.ck) v(xbo.ck)-v(xbo.k_s) v(xbo.k_s) v(xbo.k_s)-v(xbo.k_x1) v(xbo.k_s)-v(vcm) v(xbo.k_x1)-v(vcm) v(xbo.k_x1) v(vcm) v(xbo.fb)-v(xbo.k_s) v(xbo.fb)-v(xbo.k_x2) v(xbo.k_s)-v(xbo.k_x2) v(xbo.k_x2) v(xbo.k_o1)-v(xbo.k_o2) v(xbo.k_o1)-v(xbo.k_x1) v(xbo.k_o1) v(xbo.k_o2)-v(xbo.k_x1) v(xbo.k_o2) v(xbo.k_o1)-v(xbo.k_x2) v(xbo.k_o2)-v(xbo.k_x2) v(xbo.k_o1)-v(xbo.vddb) v(xbo.k_o2)-v(xbo.vddb) v(xbo.ck)-v(xbo.k_o1) v(xbo.ck)-v(xbo.k_o2) v(pump)-v(xbo.pump_g) v(pump) )
set gates = ( v(xbo.k_o1)-v(xbo.lift) v(xbo.lift)-v(xbo.vddb) v(xbo.lift) v(xbo.above)-v(xbo.k_o2) v(xbo.above)-v(xbo.vddb) v(xbo.above) v(xbo.Ntr_x)-v(xbo.lift_b) v(xbo.Ntr_x)-v(xbo.vddb) v(xbo.lift_b)-v(xbo.vddb) v(xbo.Ntr_x)-v(xbo.ch_on) v(xbo.Ntr_x)-v(xbo.tr_on) v(xbo.ch_on)-v(xbo.tr_on) v(xbo.ch_on)-v(xbo.vddb) v(xbo.tr_on)-v(xbo.vddb) v(xbo.lift_b)-v(xbo.tr_on) v(xbo.lift_b) v(xbo.tr_on) v(xbo.ch_on) v(xbo.Nch_x)-v(xbo.lift) v(xbo.Nch_x)-v(xbo.vddb) v(xbo.Nch_x)-v(xbo.ch_on) v(xbo.Nch_x)-v(xbo.tr_on) v(xbo.ch_on)-v(xbo.lift) v(xbo.gtr)-v(xbo.tr_on) v(xbo.gtr)-v(xbo.vddb) v(xbo.gtr) v(xbo.ch_on)-v(xbo.gch) v(xbo.gch)-v(xbo.vddb) v(xbo.gch) v(xbo.lift)-v(xbo.lift_b) v(xbo.lift_b)-v(xbo.lq) v(xbo.Il_x)-v(xbo.lift) v(xbo.Il_x)-v(xbo.lift_b) v(xbo.Il_x) v(xbo.Il_x)-v(xbo.lq) v(xbo.Il_x)-v(xbo.vddb) )
set plates = ( v(xbo.bd1)-v(xbo.tr_on) v(xbo.bd1)-v(xbo.vddb) v(xbo.bd1) v(xbo.bd1)-v(xbo.bd2) v(xbo.bd2)-v(xbo.vddb) v(xbo.bd2) v(xbo.bd2)-v(xbo.bd3) v(xbo.bd3)-v(xbo.vddb) v(xbo.bd3) v(xbo.bd3)-v(xbo.bot_s) v(xbo.bot_s)-v(xbo.vddb) v(xbo.bot_s) v(xbo.gd1)-v(xbo.gtb) v(xbo.gd1)-v(xbo.vddb) v(xbo.gd1) v(xbo.gd1)-v(xbo.gd2) v(xbo.gd2)-v(xbo.vddb) v(xbo.gd2) v(xbo.bot_b)-v(xbo.gd2) v(xbo.bot_b)-v(xbo.vddb) v(xbo.bot_b) )
set start = ( v(xbo.lq)-v(xbo.start) v(xbo.lq)-v(xbo.vddb) v(xbo.start)-v(xbo.vddb) v(xbo.above)-v(xbo.start) v(xbo.start) v(xbo.start)-v(xbo.start_b) v(xbo.start_b)-v(xbo.vddb) v(xbo.start_b) v(xbo.gtb)-v(xbo.tr_on) v(xbo.gtb)-v(xbo.vddb) v(xbo.gtb)-v(xbo.start) v(xbo.Ng_x)-v(xbo.gtb) v(xbo.Ng_x)-v(xbo.tr_on) v(xbo.Ng_x) v(xbo.gtb) v(xbo.Ng_x)-v(xbo.start) v(xbo.Ng_x)-v(xbo.vddb) )
set pump = ( v(ibo)-v(vdd) v(xbo.fly_s)-v(xbo.gch) v(xbo.fly_s)-v(vboost) v(xbo.fly_s)-v(xbo.vddb) v(xbo.gch)-v(vboost) v(vboost)-v(xbo.vddb) v(xbo.fly_s)-v(xbo.gtr) v(xbo.gtr)-v(vboost) v(xbo.bot_s)-v(xbo.fly_s) v(xbo.fly_b)-v(xbo.gch) v(xbo.fly_b)-v(vboost) v(xbo.fly_b)-v(xbo.vddb) v(xbo.fly_b)-v(xbo.gtb) v(xbo.gtb)-v(vboost) v(xbo.bot_b)-v(xbo.fly_b) )
set rail = ( v(ibo)-v(xbo.nb) v(xbo.nb)-v(vdd) v(xbo.nb) v(xbo.nb)-v(xbo.tail_l) v(xbo.tail_l) v(xbo.pg)-v(xbo.tail_l) v(xbo.pg)-v(vcm) v(xbo.pg) v(xbo.tail_l)-v(vcm) v(xbo.fbl)-v(xbo.om) v(xbo.fbl)-v(xbo.tail_l) v(xbo.fbl) v(xbo.om)-v(xbo.tail_l) v(xbo.om) v(xbo.om)-v(vdd) v(xbo.om)-v(xbo.pg) v(xbo.pg)-v(vdd) v(xbo.nb)-v(xbo.pg) v(xbo.pg)-v(xbo.vddb) v(vdd)-v(xbo.vddb) v(xbo.fbl)-v(xbo.vddb) v(xbo.vddb) v(xbo.fbl)-v(xbo.fbr) v(xbo.fbr) )
set precharge = ( v(xbo.rdy)-v(vboost) v(xbo.rdy)-v(xbo.vddb) v(xbo.nb)-v(xbo.rt) v(xbo.rt) v(xbo.fb)-v(xbo.ra) v(xbo.fb)-v(xbo.rt) v(xbo.ra)-v(xbo.rt) v(xbo.ra) v(xbo.fbr)-v(xbo.rn) v(xbo.fbr)-v(xbo.rt) v(xbo.rn)-v(xbo.rt) v(xbo.rn) v(xbo.ra)-v(xbo.vddb) v(xbo.ra)-v(xbo.rn) v(xbo.rn)-v(xbo.vddb) v(xbo.rb)-v(xbo.rn) v(xbo.rb)-v(xbo.vddb) v(xbo.rb) v(xbo.rb)-v(xbo.rdy) v(xbo.rdy) v(xbo.la1)-v(xbo.rdy) v(xbo.la1)-v(xbo.vddb) v(xbo.ck)-v(xbo.la1) v(xbo.ck)-v(xbo.lq_b) v(xbo.la1)-v(xbo.lq_b) v(xbo.lq_b)-v(xbo.vddb) v(xbo.la2)-v(xbo.lq_b) v(xbo.la2)-v(xbo.pump_b) v(xbo.la2) v(xbo.lq_b)-v(xbo.pump_b) v(xbo.lq_b) v(xbo.la2)-v(xbo.rdy) v(xbo.lq)-v(xbo.lq_b) v(xbo.lq) )
let max_stress_v = 0
set worst_pair = none
foreach pair $divider $comparator $gates $plates $start $pump $rail $precharge
  let stress = vecmax(abs($pair))
  if stress gt max_stress_v
    let max_stress_v = stress
    set worst_pair = "$pair"
  end
end
echo "max_stress_v = $&max_stress_v"
echo "largest stress across $worst_pair"
meas tran fly_peak max v(xbo.fly_s)
meas tran vboost_peak max v(vboost) from=1u to=6u

* the 1.8 V devices are rated for 1.98 V, so a larger stress voids the run
if max_stress_v gt 1.98
  echo "boost: $worst_pair reaches $&max_stress_v V, above the 1.98 V rating"
  quit 1
end
.endc
.end
