* sampler track-mode bandwidth
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/sampler.spice

* driver with 50 ohm a side, 1 Vppd around 0.9 V
Vp sp 0 dc 0.9 ac 0.5
Vn sn 0 dc 0.9 ac 0.5 180
Rp sp inp 50
Rn sn inn 50

* supplies and rails; boost and bridge_bias are replaced by their levels
Vdd vdd 0 {vdd}
Vbo vboost_src 0 1.85
Rbo vboost_src vboost 10
Vgh vgh_src 0 1.6
Rgh vgh_src vgh 1k
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 20
Ccm vcm 0 10p

* ota inputs as the next stage
Csp sump vcm 0.5p
Csn sumn vcm 0.5p

* track: bottom plates on vcm, bridges open, trim at its reset code
Vbs bs_src 0 {vdd}
Rbs bs_src bs 100
Vbt bt_src 0 0
Rbt bt_src bt 100
Vbr br_src 0 0
Rbr br_src br 100
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0

Xs vdd 0 vboost vgh inp inn vcm sump sumn bs bt br trim0 trim1 trim2 trim3 sampler

.control
save v(sp) v(sn) v(xs.b2p) v(xs.b2n) v(xs.botp) v(xs.botn)
ac dec 40 1e6 2e9
let held = (v(xs.b2p) - v(xs.botp) - v(xs.b2n) + v(xs.botn)) / (v(sp) - v(sn))
let held_db = db(held)
meas ac dc_gain_db find held_db at=1e6
let edge = dc_gain_db - 3
meas ac f3db when held_db=edge fall=1
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"
echo "dc_gain_db = $&dc_gain_db"
ac lin 1 246.948e6 246.948e6
let held247 = (v(xs.b2p) - v(xs.botp) - v(xs.b2n) + v(xs.botn)) / (v(sp) - v(sn))
let gain_247_db = db(held247)
echo "gain_247_db = $&gain_247_db"
.endc
.end
