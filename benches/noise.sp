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

xsampler vdd vss vboost vgh inp inn vcm sump sumn 0 hold_on hold_on 0 0 0 0 sampler
xota vdd vss sump sumn outp outn vcm cm1 0 ib_ota ota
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
rcm1 always_source cm1 1k

cwire_sump sump vss 8f
cwire_sumn sumn vss 8f
cwire_outp outp vss 15f
cwire_outn outn vss 15f

* junction temperature for the kT/C shares
btemperature kelvin 0 v=temper+273.15
rtemperature kelvin 0 1meg

.noise v(outp,outn) vdriver_p dec 20 1k 100g

.control
op
let kt = 1.380649e-23 * v(kelvin)
* kT/C of 600 fF a side, once when the sampler opens and once when set A leaves reset
let sampling = sqrt(2 * kt / 600e-15)
set sampling_value = $&sampling
run
set hold_value = $&onoise_total
alterparam hold = 0
reset
run
set multiply_value = $&onoise_total
* residues after the hold transfer reach the input divided by 2 each cycle
let cycles = sqrt(($multiply_value^2 + $sampling_value^2) * (1 - 0.25^9) / 3)
let total = sqrt(2 * $sampling_value^2 + $hold_value^2 + cycles^2)
let sampling_uv = $sampling_value * 1e6
let reset_uv = $sampling_value * 1e6
let hold_ota_uv = $hold_value * 1e6
let cycles_uv = cycles * 1e6
let input_noise_uv = total * 1e6
print sampling_uv reset_uv hold_ota_uv cycles_uv input_noise_uv
.endc

.end
