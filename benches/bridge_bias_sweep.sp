* bridge gate level against input common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bridge_bias.spice

.param cm=0.9

Vdd vdd 0 {vdd}
* the pump only runs in a transient, so its regulated level stands in
Vbo vboost_src 0 1.85
Rbo vboost_src vboost 10

* regulating instance, sensing the driver common mode through 50 ohm
Vp sp 0 {cm}
Vn sn 0 {cm}
Rp sp inp 50
Rn sn inn 50
Ib ib 0 10u
Xb vdd 0 vboost vgh inp inn ib bridge_bias

* second instance with its gate level forced, for the conductance sweep
* own vboost source, because its start-up device loads vboost while vgh_f is low
Vf vgh_f 0 0
Ibf ib_f 0 10u
Vbof vboost_f 0 1.85
Xf vdd 0 vboost_f vgh_f inp inn ib_f bridge_bias

.control
alterparam cm=0.8
reset
op
let ratio_cm08 = (v(xb.nb) - v(xb.nc)) / (v(xb.na) - v(xb.nc))
let headroom_mv_cm08 = 1000 * (v(vboost) - v(vgh))
let vgh_cm08 = v(vgh)
echo "vgh_cm08 = $&vgh_cm08"
echo "headroom_mv_cm08 = $&headroom_mv_cm08"
echo "ratio_cm08 = $&ratio_cm08"

alterparam cm=0.9
reset
op
let ratio_cm09 = (v(xb.nb) - v(xb.nc)) / (v(xb.na) - v(xb.nc))
let headroom_mv_cm09 = 1000 * (v(vboost) - v(vgh))
let vgh_cm09 = v(vgh)
echo "vgh_cm09 = $&vgh_cm09"
echo "headroom_mv_cm09 = $&headroom_mv_cm09"
echo "ratio_cm09 = $&ratio_cm09"

alterparam cm=1.0
reset
op
let ratio_cm10 = (v(xb.nb) - v(xb.nc)) / (v(xb.na) - v(xb.nc))
let headroom_mv_cm10 = 1000 * (v(vboost) - v(vgh))
let vgh_cm10 = v(vgh)
echo "vgh_cm10 = $&vgh_cm10"
echo "headroom_mv_cm10 = $&headroom_mv_cm10"
echo "ratio_cm10 = $&ratio_cm10"

* replica conductance must rise with vgh everywhere, so the loop has no second stable state;
* the branch current can only fall as nb rises, so a falling nb - nc proves a rising conductance
alterparam cm=0.9
reset
dc Vf 0 1.85 0.01
let drop = v(xf.nb) - v(xf.nc)
let slope = deriv(drop)
let worst = vecmax(slope)
* 1 uV/V allows solver noise where the nmos is off and the drop is flat
if worst <= 1e-6
  let monotonic = 1
else
  let monotonic = 0
end
echo "monotonic = $&monotonic"
let drop_at_0_mv = 1000 * drop[0]
echo "drop_at_0_mv = $&drop_at_0_mv"
.endc
.end
