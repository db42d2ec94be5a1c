* power: supply power of the whole circuit over one conversion frame

.include ../spice/azurite_adc.spice

* Whole-circuit runs keep the configuration's reltol = 1e-4, because at 1e-3 each Newton step may
* leave 0.9 mV on the residue.
.options klu chgtol=1e-13

.param cmi=0.9 level=0.2 tframe=2u tsettle=2.02u

.include board.spice

.param clock_start=0
.include clock.spice

* driver at a DC level, 50 ohm a side
vdriver_p drive_p 0 {cmi+level/2}
vdriver_n drive_n 0 {cmi-level/2}
rdriver_p drive_p inp 50
rdriver_n drive_n inn 50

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

* start from the regulated rail with the start-up gear off, the boost's steady state, so that
* the frame measured holds no pumping of start-up; start-up from zero is the startup bench's
.ic v(xdut.vboost)=1.85 v(xdut.xboost.start)=0

.tran 10n {tsettle+tframe} 0 3n
.save i(vsupply) v(xdut.vboost)

* the bench's own bias current is drawn from vdd too, so it is counted
.meas tran supply_current avg i(vsupply) from={tsettle} to={tsettle+tframe}
.meas tran power_mw param='-supply_current*vdd*1e3'

* the rail over the frame, which benches/rails.py holds within 3 % of 1.85 V
.meas tran vboost_low min v(xdut.vboost) from={tsettle} to={tsettle+tframe}
.meas tran vboost_high max v(xdut.vboost) from={tsettle} to={tsettle+tframe}

.end
