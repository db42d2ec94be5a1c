* noise: input-referred noise, an estimate from .noise plus kT/C

.include ../spice/azurite_adc.spice

* hold = 1 sets the hold transfer (set A in feedback, set B sampling the output);
* hold = 0 sets a multiply phase (set B in feedback on vcm, set A sampling the output)
.param hold=1 cmi=0.9 high={vdd}

.include board.spice

vdriver_p drive_p 0 dc {cmi} ac 0.5
vdriver_n drive_n 0 dc {cmi} ac -0.5
rdriver_p drive_p inp 50
rdriver_n drive_n inn 50

* a .noise analysis has no clock, so the pumped rail is held at its regulated level
vboost_level vboost 0 1.85
xbias vdd vss ibias ib_ota ib_bb ib_bo bias
xbridge_bias vdd vss vboost vgh inp inn ib_bb bridge_bias

* The CMFB stands in its refresh phase (cm2), as in ota_noise, with the refresh capacitors on
* the output.
xsampler vdd vss vboost vgh inp inn vcm sump sumn 0 hold_on hold_on 0 0 0 0 sampler
xota vdd vss sump sumn outp outn vcm 0 always_on ib_ota ota
xmdac vdd vss vboost sump sumn outp outn vcm vrefp vrefn
+ multiply_on hold_on always_on always_on 0 0 0 0 hold_on multiply_on always_on hold_on 0 0 multiply_on 0 0 mdac
xladder vrefp vrefn thh thl vss ladder
xhigh vdd vss outp outn thh thl 0 dhi comparator
xlow vdd vss outp outn thl thh 0 dlo comparator

vhold hold_source 0 {hold*high}
rhold hold_source hold_on 1k
vmultiply multiply_source 0 {(1-hold)*high}
rmultiply multiply_source multiply_on 1k
valways always_source 0 {high}
ralways always_source always_on 1k

cwire_sump sump vss 8f
cwire_sumn sumn vss 8f
cwire_outp outp vss 15f
cwire_outn outn vss 15f

* Bench instruments for the operating point alone. The summing nodes and the CMFB control node
* hold their levels by charge in conversion and have no dc path here. Chokes of 1 GH tie each
* summing node to its output, shifted to the summing-node level, and a servo sets the output
* common mode through the CMFB node. The chokes are open above a few hertz, so no noise figure
* depends on them, and the levels they give are checked below.
bshift_p shifted_p 0 v = v(outp) - v(level_output) + v(level_sum)
bshift_n shifted_n 0 v = v(outn) - v(level_output) + v(level_sum)
ldc_p shifted_p sump 1g
ldc_n shifted_n sumn 1g
bservo servo 0 v = v(xota.vbn) + 10 * ((v(outp) + v(outn)) / 2 - v(level_output))
lservo servo xota.cmc 1g

.include conversion_levels.spice
blevel_output level_output 0 v = {hold} > 0.5 ? v(hold_output) : v(multiply_output)
blevel_sum level_sum 0 v = {hold} > 0.5 ? v(hold_sum) : v(multiply_sum)

* junction temperature for the kT/C shares
btemperature kelvin 0 v=temper+273.15
rtemperature kelvin 0 1meg

.control
set limit = 20m

* hold transfer
op
let kt = 1.380649e-23 * v(kelvin)
let output_cm = (v(outp) + v(outn)) / 2
let sum_cm = (v(sump) + v(sumn)) / 2
let output_error = abs(output_cm - v(level_output))
let sum_error = abs(sum_cm - v(level_sum))
let hold_output_cm_mv = output_cm * 1e3
let hold_sum_cm_mv = sum_cm * 1e3
print hold_output_cm_mv hold_sum_cm_mv
if output_error gt $limit or sum_error gt $limit
  echo "noise: hold-transfer operating point is off its conversion levels"
  quit 1
end
set kt_value = $&kt

* integrated from 100 kHz as in ota_noise, because the reset before every hold transfer removes
* slower noise. The summary splits the total by device.
noise v(outp, outn) vdriver_p dec 20 100k 10g 1
print all > noise_hold.txt

* multiply phase
alterparam hold = 0
reset
op
let output_cm = (v(outp) + v(outn)) / 2
let sum_cm = (v(sump) + v(sumn)) / 2
let output_error = abs(output_cm - v(level_output))
let sum_error = abs(sum_cm - v(level_sum))
let multiply_output_cm_mv = output_cm * 1e3
let multiply_sum_cm_mv = sum_cm * 1e3
print multiply_output_cm_mv multiply_sum_cm_mv
if output_error gt $limit or sum_error gt $limit
  echo "noise: multiply-phase operating point is off its conversion levels"
  quit 1
end
noise v(outp, outn) vdriver_p dec 20 100k 10g 1
print all > noise_multiply.txt
echo "kt = $kt_value" > noise_kt.txt
.endc

.end
