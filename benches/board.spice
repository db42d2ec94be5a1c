* board around the macro: supply, references, common mode and bias current

vsupply vdd 0 {vdd}
vsubstrate vss 0 0

* references and common mode from board sources with their decoupling
vrefp_source refp_board 0 1.18
rrefp refp_board vrefp 10
crefp vrefp 0 100n
vrefn_source refn_board 0 0.62
rrefn refn_board vrefn 10
crefn vrefn 0 100n
vcm_source cm_board 0 0.9
rcm cm_board vcm 10
ccm vcm 0 100n
ibias_source vdd ibias 10u
