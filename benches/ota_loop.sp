ota loop gain in the multiply phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bias.spice
.include ../build/netlists/ota.spice
.include ../build/netlists/mdac.spice
.include ../build/netlists/comparator.spice
.include ../build/netlists/ladder.spice

* multiply-phase load: set A multiplies, set B samples the output, both comparators, wiring
.subckt load vdd vboost vcm vrefp vrefn outp outn sump sumn
xmdac vdd 0 vboost sump sumn outp outn vcm vrefp vrefn
+ 0 vdd vdd 0 0 0 vdd 0
+ vdd 0 vdd vdd 0 0 0 0 0 mdac
xladder vrefp vrefn thh thl 0 ladder
xhi vdd 0 outp outn thh thl 0 qhi comparator
xlo vdd 0 outp outn thl thh 0 qlo comparator
* wire estimates: output run to the comparators, open sampler switch on the summing nodes
cwop outp 0 20f
cwon outn 0 20f
cwsp sump 0 15f
cwsn sumn 0 15f
* dc path for the floating summing nodes, open above a few hertz
lfbp outp sump 1g
lfbn outn sumn 1g
.ends

vdd vdd 0 {vdd}
vboost vboost 0 1.85
vcm vcm 0 0.9
vrefp vrefp 0 1.18
vrefn vrefn 0 0.62
ecm1 cm1 0 vdd 0 0
ecm2 cm2 0 vdd 0 1
iibias vdd ibias 10u
xbias vdd 0 ibias ib_ota ib_bb ib_bo bias
vbb ib_bb vdd 0
vbo ib_bo vdd 0
iibias2 vdd ibias2 10u
xbias2 vdd 0 ibias2 ib_ota2 ib_bb2 ib_bo2 bias
vbb2 ib_bb2 vdd 0
vbo2 ib_bo2 vdd 0

* differential loop, broken at the ota output pins (Tian: series voltage, then shunt current)
xdut vdd 0 sump sumn ap an vcm cm1 cm2 ib_ota ota
vip ap outp dc 0 ac 0.5
vin an outn dc 0 ac -0.5
iip 0 ap dc 0 ac 0
iin 0 an dc 0 ac 0
icp 0 outp dc 0 ac 0
icn 0 outn dc 0 ac 0
xload vdd vboost vcm vrefp vrefn outp outn sump sumn load

* the switched-capacitor CMFB is frozen in one phase at a time and both phases are judged. Its dc
* charge, which the refresh sets in operation, is set here by a servo through a 1 GH choke that
* is open at the loop crossover.
bsv sv 0 v = v(xdut.vbn) + 10 * ((v(ap) + v(an)) / 2 - v(vcm))
lsv sv xdut.cmc 1g

* common-mode forward path: a second ota with its cmc node driven through 1 F
xcm vdd 0 sump2 sumn2 cp cn vcm cm1 cm2 ib_ota2 ota
xload2 vdd vboost vcm vrefp vrefn cp cn sump2 sumn2 load
bsv2 sv2 0 v = v(xcm.vbn) + 10 * ((v(cp) + v(cn)) / 2 - v(vcm))
lsv2 sv2 xcm.cmc 1g
vdrv drv 0 dc 0 ac 1
cdrv drv xcm.cmc 1

* operating point guess, needed for the second phase at ss_cold
.nodeset v(ap)=0.9 v(an)=0.9 v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9
.nodeset v(cp)=0.9 v(cn)=0.9 v(sump2)=0.9 v(sumn2)=0.9

.control
set worst_gain = 1000
set worst_pm = 1000
set worst_cm_pm = 1000
set crossed = 1
foreach phase 1 2
  if $phase = 1
    alter ecm1 gain = 1
    alter ecm2 gain = 0
  else
    alter ecm1 gain = 0
    alter ecm2 gain = 1
  end

  * voltage injection, current injection, common-mode current
  alter vip acmag = 0.5
  alter vin acmag = -0.5
  alter iip acmag = 0
  alter iin acmag = 0
  alter icp acmag = 0
  alter icn acmag = 0
  ac dec 40 100 3g
  set run_v = $curplot
  alter vip acmag = 0
  alter vin acmag = 0
  alter iip acmag = 0.5
  alter iin acmag = -0.5
  ac dec 40 100 3g
  set run_i = $curplot
  alter iip acmag = 0
  alter iin acmag = 0
  alter icp acmag = 1
  alter icn acmag = 1
  ac dec 40 100 3g
  set run_cm = $curplot

  * differential loop gain
  let tv = -({$run_v}.v(ap) - {$run_v}.v(an)) / ({$run_v}.v(outp) - {$run_v}.v(outn))
  let ib = {$run_i}.i(vip) - {$run_i}.i(vin)
  let ti = (1 - ib) / ib
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let gain = mag(({$run_v}.v(ap) - {$run_v}.v(an)) / ({$run_v}.v(sump) - {$run_v}.v(sumn)))
  let gain_db = db(gain[0])
  let ugf = -1
  let tph_unity = -1
  meas ac ugf when tmag = 1 fall = 1
  meas ac tph_unity find tph when tmag = 1 fall = 1

  * common-mode loop gain: forward path of xcm times the feedback divider of xdut
  let acm = (({$run_v}.v(cp) + {$run_v}.v(cn)) / 2) / {$run_v}.v(xcm.cmc)
  let beta = {$run_cm}.v(xdut.cmc) / (({$run_cm}.v(ap) + {$run_cm}.v(an)) / 2)
  let tcm = -acm * beta
  let tcmmag = mag(tcm)
  let tcmph = 180 / pi * cph(tcm)
  let cmugf = -1
  let tcmph_unity = -1
  meas ac cmugf when tcmmag = 1 fall = 1
  meas ac tcmph_unity find tcmph when tcmmag = 1 fall = 1

  if ugf > 0 and cmugf > 0
    let pm = 180 + tph_unity
    let cm_pm = 180 + tcmph_unity
    echo "phase cm$phase: gain $&gain_db dB, pm $&pm deg at $&ugf Hz, cm pm $&cm_pm deg at $&cmugf Hz"
    if gain_db < $worst_gain
      set worst_gain = "$&gain_db"
    end
    if pm < $worst_pm
      set worst_pm = "$&pm"
    end
    if cm_pm < $worst_cm_pm
      set worst_cm_pm = "$&cm_pm"
    end
  else
    echo "phase cm$phase: a loop gain never crossed unity"
    set crossed = 0
  end
  destroy all
end

if $crossed = 1
  echo "dc_gain_db = $worst_gain"
  echo "pm_deg = $worst_pm"
  echo "cm_pm_deg = $worst_cm_pm"
end
.endc
.end
