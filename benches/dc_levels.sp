* dc_levels: eight DC levels converted by the whole circuit

.include ../spice/azurite_adc.spice

* Whole-circuit runs keep the configuration's reltol = 1e-4, because at 1e-3 each Newton step may
* leave 0.9 mV on the residue.
.options klu chgtol=1e-13

* levels, differential volts; uneven so that D4 to D10 each take -1, 0 and +1 across the set
.param l1=-0.5 l2=-0.4144 l3=-0.2407 l4=-0.0384 l5=0.0464 l6=0.2541 l7=0.3779 l8=0.5
.param cmi=0.9 tedge=2n tstop=16u

.include board.spice

.param clock_start=0
.include clock.spice

* driver, 50 ohm a side; the level moves 1 us after each sampling instant (1.216 us + 2 us k)
vdriver_p drive_p 0 pwl(0 {cmi+l1/2}
+ 2.216u {cmi+l1/2} {2.216u+tedge} {cmi+l8/2}
+ 4.216u {cmi+l8/2} {4.216u+tedge} {cmi+l2/2}
+ 6.216u {cmi+l2/2} {6.216u+tedge} {cmi+l7/2}
+ 8.216u {cmi+l7/2} {8.216u+tedge} {cmi+l3/2}
+ 10.216u {cmi+l3/2} {10.216u+tedge} {cmi+l6/2}
+ 12.216u {cmi+l6/2} {12.216u+tedge} {cmi+l4/2}
+ 14.216u {cmi+l4/2} {14.216u+tedge} {cmi+l5/2})
vdriver_n drive_n 0 pwl(0 {cmi-l1/2}
+ 2.216u {cmi-l1/2} {2.216u+tedge} {cmi-l8/2}
+ 4.216u {cmi-l8/2} {4.216u+tedge} {cmi-l2/2}
+ 6.216u {cmi-l2/2} {6.216u+tedge} {cmi-l7/2}
+ 8.216u {cmi-l7/2} {8.216u+tedge} {cmi-l3/2}
+ 10.216u {cmi-l3/2} {10.216u+tedge} {cmi-l6/2}
+ 12.216u {cmi-l6/2} {12.216u+tedge} {cmi-l4/2}
+ 14.216u {cmi-l4/2} {14.216u+tedge} {cmi-l5/2})
rdriver_p drive_p inp 50
rdriver_n drive_n inn 50

* reset and static controls
vreset reset_source 0 pwl(0 0 20n 0 20.2n {vdd})
rreset reset_source rst_n 1k
renable vdd enable 1k
rtest_hold test_hold 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

xdut vdd vss inp inn vcm vrefp vrefn ibias clk rst_n enable test_hold trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid azurite_adc

* code outputs load, a pad driver input each
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
ccode7 code7 0 5f
ccode8 code8 0 5f
ccode9 code9 0 5f
cvalid valid 0 5f

* start from the regulated rail; start-up from zero is the startup bench's
.ic v(xdut.vboost)=1.85

.tran 10n {tstop} 0 3n

.control
save vdd inp inn vrefp vrefn valid xdut.bs xdut.ck xdut.outp xdut.outn xdut.dhi xdut.dlo
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 xdut.vboost
run
* the rail from the first sampling instant at 1.216 us, which benches/rails.py holds within 3 %
* of 1.85 V
meas tran vboost_low min v(xdut.vboost) from=1.216u
meas tran vboost_high max v(xdut.vboost) from=1.216u
let bs = v(xdut.bs)
let ck = v(xdut.ck)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let dhi = v(xdut.dhi)
let dlo = v(xdut.dlo)
set wr_singlescale
set wr_vecnames
wrdata dc_levels.data vdd bs valid inp inn vrefp vrefn ck outp outn dhi dlo
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
.endc

.end
