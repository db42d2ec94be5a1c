* bridge gate level loop gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bridge_bias.spice
.include ../build/netlists/sampler.spice

Vdd vdd 0 {vdd}
Vbo vboost_src 0 1.85
Rbo vboost_src vboost 10
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 20
Ccm vcm 0 10p
Vp sp 0 0.9
Vn sn 0 0.9
Rp sp inp 50
Rn sn inn 50

* sampler in hold loads vgh with its bridge and trim drivers
Vbs bs_src 0 {vdd}
Rbs bs_src bs 100
Vbt bt_src 0 0
Rbt bt_src bt 100
Vbr br_src 0 {vdd}
Rbr br_src br 100
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0

* closed loop, probed by a small current into vgh
Ib1 ib1 0 10u
Xb1 vdd 0 vboost vgh1 inp inn ib1 bridge_bias
Xs1 vdd 0 vboost vgh1 inp inn vcm sump1 sumn1 bs bt br trim0 trim1 trim2 trim3 sampler
Csp1 sump1 vcm 0.5p
Csn1 sumn1 vcm 0.5p
Iinj 0 vgh1 dc 0 ac 1

* node admittance with the loop open: this copy has no bias current, so its amplifier and
* start-up devices are off and the source sees the decoupling and driver load alone. The
* amplifier output conductance is left out, which is small against the capacitance near the
* crossover but makes the low-frequency loop gain unreliable, so it is not printed.
Ib3 ib3 0 0
Xb3 vdd 0 vboost vgh3 inp inn ib3 bridge_bias
Xs3 vdd 0 vboost vgh3 inp inn vcm sump3 sumn3 bs bt br trim0 trim1 trim2 trim3 sampler
Csp3 sump3 vcm 0.5p
Csn3 sumn3 vcm 0.5p
Vf3 vgh3 0 dc 1.54 ac 1

.control
op
let vgh_dc = v(vgh1)
echo "vgh_dc = $&vgh_dc"
ac dec 40 10 1e9
let zcl = v(vgh1)
let ytot = -i(vf3)
let loop = 1 / (zcl * ytot) - 1
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
