* startup: rails, bias and common-mode feedback from zero

.include ../spice/azurite_adc.spice

* Whole-circuit runs keep the configuration's reltol = 1e-4, because at 1e-3 each Newton step may
* leave 0.9 mV on the residue.
.options klu chgtol=1e-13

* preset = 1 holds inp, inn and vcm at 0.9 V before the supply ramps
.param preset=0 tramp=1u cmi=0.9

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vsubstrate vss 0 0

vrefp_source refp_board 0 pwl(0 {preset*1.18} {tramp} 1.18)
rrefp refp_board vrefp 10
crefp vrefp 0 100n
vrefn_source refn_board 0 pwl(0 {preset*0.62} {tramp} 0.62)
rrefn refn_board vrefn 10
crefn vrefn 0 100n
vcm_source cm_board 0 pwl(0 {preset*0.9} {tramp} 0.9)
rcm cm_board vcm 10
ccm vcm 0 100n
ibias_source vdd ibias pwl(0 0 {tramp} 10u)

* clock starts with the supply
.param clock_start={tramp}
.include clock.spice

vdriver_p drive_p 0 pwl(0 {preset*cmi} {tramp} {cmi})
vdriver_n drive_n 0 pwl(0 {preset*cmi} {tramp} {cmi})
rdriver_p drive_p inp 50
rdriver_n drive_n inn 50

vreset reset_source 0 pwl(0 0 {tramp+100n} 0 {tramp+100.2n} {vdd})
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

* The run ends before the third sampling instant, whose bridge edge at about 6.3 us dips vgh
* by 5 mV for 0.3 us and would fall into the settling windows.
.tran 10n 6.2u 0 3n uic

.control
save vdd valid xdut.vboost xdut.vgh xdut.outp xdut.outn
* one figure for each case, and signoff judges every value printed
foreach start 0 1
  alterparam preset = $start
  reset
  run
  meas tran vboost_end avg v(xdut.vboost) from=6u to=6.2u
  meas tran vgh_end avg v(xdut.vgh) from=6u to=6.2u
  meas tran vgh_before avg v(xdut.vgh) from=5.6u to=5.8u
  meas tran outp_end avg v(xdut.outp) from=6u to=6.2u
  meas tran outn_end avg v(xdut.outn) from=6u to=6.2u
  let output_cm = (outp_end + outn_end) / 2
  meas tran second_valid when v(valid)=0.8 rise=2
  echo "preset $start: vboost $&vboost_end vgh $&vgh_before then $&vgh_end output cm $&output_cm"

  * start-up time from the start of the supply ramp: the last entry of vboost into its band and
  * of vgh into 10 mV of its end value. The output common mode is judged at the end only, because
  * every phase gap of a conversion moves it out of its band for a moment.
  let vboost_error = abs(v(xdut.vboost) - 1.85)
  meas tran vboost_in when vboost_error=0.0555 cross=last
  let vgh_error = abs(v(xdut.vgh) - vgh_end)
  meas tran vgh_in when vgh_error=0.01 cross=last
  let startup_us = 1e6 * (vboost_in + vgh_in + abs(vboost_in - vgh_in)) / 2
  print startup_us

  * vgh must have settled, not only have risen
  let started = (abs(vboost_end - 1.85) lt 0.0555) and (vgh_end gt 0.9) and (vgh_end lt vboost_end - 0.05) and (abs(vgh_end - vgh_before) lt 0.005) and (abs(output_cm - 0.9) lt 0.05)
  print started
end
.endc

.end
