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
save v(vboost) v(vdd) v(xbo.fly_s) v(xbo.bot_s) v(xbo.fly_b) v(xbo.bot_b) v(xbo.gtr) v(xbo.gch) v(xbo.gtb) v(xbo.start) v(vgh)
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

* largest voltage across any terminal pair of the pump devices
let fly_s = v(xbo.fly_s)
let fly_b = v(xbo.fly_b)
let vb = v(vboost)
let stress = abs(vb)
foreach pair fly_s-v(xbo.bot_s) fly_s-vb fly_s-v(vdd) fly_s-v(xbo.gch) fly_s-v(xbo.gtr) fly_s fly_b-vb fly_b-v(vdd) fly_b-v(xbo.gch) fly_b-v(xbo.gtb) fly_b fly_b-v(xbo.bot_b) vb-v(xbo.gtr) vb-v(xbo.gch) vb-v(xbo.gtb) vb-v(vdd) vb-v(xbo.start)
  let magnitude = abs($pair)
  let stress = (stress + magnitude + abs(stress - magnitude)) / 2
end
let stress_v = vecmax(stress)
echo "stress_v = $&stress_v"
meas tran fly_peak max v(xbo.fly_s)
meas tran vboost_peak max v(vboost) from=1u to=6u
.endc
.end
