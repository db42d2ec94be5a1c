ota noise in the hold transfer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bias.spice
.include ../build/netlists/ota.spice
.include ../build/netlists/mdac.spice
.include ../build/netlists/comparator.spice
.include ../build/netlists/ladder.spice

vdd vdd 0 {vdd}
vboost vboost 0 1.85
vrefp vrefp 0 1.18
vrefn vrefn 0 0.62
vcm vcm 0 0.9
vcm2 cm2 0 {vdd}
iibias vdd ibias 10u
xbias vdd 0 ibias ib_ota ib_bb ib_bo bias
vbb ib_bb vdd 0
vbo ib_bo vdd 0

* hold transfer: set A closes the loop, set B samples the output
xota vdd 0 sump sumn outp outn vcm 0 cm2 ib_ota ota
xmdac vdd 0 vboost sump sumn outp outn vcm vrefp vrefn
+ 0 vdd vdd vdd 0 0 0 0
+ vdd 0 vdd vdd 0 0 0 0 0 mdac
xladder vrefp vrefn thh thl 0 ladder
xhi vdd 0 outp outn thh thl 0 qhi comparator
xlo vdd 0 outp outn thl thh 0 qlo comparator

* sampler Cs as two kit units a side, so that the hold gain tracks the capacitor corner. Its
* resistors are left out, and the figure holds the ota, bias and mdac switches.
vsig topp vcm dc 0 ac 1
xcsp1 topp sump sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1 m=1
xcsp2 topp sump sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1 m=1
xcsn1 vcm sumn sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1 m=1
xcsn2 vcm sumn sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1 m=1

* wire estimates: output run to the comparators, sampler switches on the summing nodes
cwop outp 0 20f
cwon outn 0 20f
cwsp sump 0 15f
cwsn sumn 0 15f

* Noiseless dc paths for the floating summing nodes and CMFB control node, open above a few
* hertz. They set the common mode that the converter shows at the end of the hold transfer.
.include conversion_levels.spice
bshift_p shifted_p 0 v = v(outp) - v(hold_output) + v(hold_sum)
bshift_n shifted_n 0 v = v(outn) - v(hold_output) + v(hold_sum)
lfbp shifted_p sump 1g
lfbn shifted_n sumn 1g
bsv sv 0 v = v(xota.vbn) + 10 * ((v(outp) + v(outn)) / 2 - v(hold_output))
lsv sv xota.cmc 1g

.control
op
let output_cm_mv = (v(outp) + v(outn)) / 2 * 1e3
let sum_cm_mv = (v(sump) + v(sumn)) / 2 * 1e3
echo "output_cm_mv = $&output_cm_mv"
echo "sum_cm_mv = $&sum_cm_mv"
ac lin 1 1meg 1meg
let gain_mid = mag(v(outp) - v(outn))
* integrated from 100 kHz, because the reset before every hold transfer removes slower noise
noise v(outp, outn) vsig dec 20 100k 10g
setplot noise2
let hold_gain = ac1.gain_mid
let ota_noise_uv = onoise_total / hold_gain * 1e6
echo "hold_gain = $&hold_gain"
echo "ota_noise_uv = $&ota_noise_uv"
.endc
.end
