* board around the macro: supply, references, common mode, bias current and clock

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

* 125 MHz clock through its line impedance
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
rclock clock_source clk 50
