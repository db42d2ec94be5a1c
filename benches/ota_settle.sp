* ota_settle: ota settling in the multiply phases of one conversion of the whole circuit

.include ../spice/azurite_adc.spice

.options klu chgtol=1e-13

* -0.55 V differential holds the first four residues between -0.28 and -0.54 V, full-scale steps
* from the state that each gap leaves
.param level=-0.55 cmi=0.9

.include board.spice

.param clock_start=0
.include clock.spice

vdriver_p drive_p 0 {cmi+level/2}
vdriver_n drive_n 0 {cmi-level/2}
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

* The pump starts from the regulated rail and keeps it from there. The CMFB refresh runs for the
* 150 periods of track before the frame, which is long enough for its control node to settle.
.ic v(xdut.vboost)=1.85

* The frame starts at 1.216 us, so the hold transfer's strobe comes at 1.296 us and the strobe
* after multiply phase 1 at 1.360 us. The 0.1 ns step limit lets the settling band be read
* between solver points.
.control
save xdut.outp xdut.outn xdut.sump xdut.sumn xdut.a_sa xdut.b_sa xdut.ck xdut.vboost
tran 0.1n 1.885u 0 0.1n

let vdiff = v(xdut.outp) - v(xdut.outn)
let make_a = v(xdut.a_sa)
let make_b = v(xdut.b_sa)
let strobe = v(xdut.ck)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vdiff make_a make_b strobe

* output and summing-node common mode at the end of the hold transfer and of multiply phase 1,
* and the output's range over the frame
let output_cm = (v(xdut.outp) + v(xdut.outn)) / 2
let sum_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
meas tran hold_output_cm avg output_cm from=1.293u to=1.296u
meas tran hold_sum_cm avg sum_cm from=1.293u to=1.296u
meas tran multiply_output_cm avg output_cm from=1.357u to=1.360u
meas tran multiply_sum_cm avg sum_cm from=1.357u to=1.360u
meas tran frame_output_cm_low min output_cm from=1.29u to=1.88u
meas tran frame_output_cm_high max output_cm from=1.29u to=1.88u
let hold_output_cm_mv = hold_output_cm * 1e3
let hold_sum_cm_mv = hold_sum_cm * 1e3
let multiply_output_cm_mv = multiply_output_cm * 1e3
let multiply_sum_cm_mv = multiply_sum_cm * 1e3
echo "hold_output_cm_mv = $&hold_output_cm_mv"
echo "hold_sum_cm_mv = $&hold_sum_cm_mv"
echo "multiply_output_cm_mv = $&multiply_output_cm_mv"
echo "multiply_sum_cm_mv = $&multiply_sum_cm_mv"
let frame_output_cm_low_mv = frame_output_cm_low * 1e3
let frame_output_cm_high_mv = frame_output_cm_high * 1e3
echo "frame_output_cm_low_mv = $&frame_output_cm_low_mv"
echo "frame_output_cm_high_mv = $&frame_output_cm_high_mv"

* the rail over the frame, which benches/rails.py holds within 3 % of 1.85 V
meas tran vboost_low min v(xdut.vboost) from=1.29u to=1.88u
meas tran vboost_high max v(xdut.vboost) from=1.29u to=1.88u
.endc

.end
