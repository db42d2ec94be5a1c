ota settling in a multiply phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bias.spice
.include ../build/netlists/ota.spice
.include ../build/netlists/mdac.spice
.include ../build/netlists/comparator.spice
.include ../build/netlists/ladder.spice

vdd vdd 0 {vdd}

* references, common mode and bias from the board
vrefp_source refp_board 0 1.18
rrefp refp_board vrefp 10
crefp vrefp 0 100n
vrefn_source refn_board 0 0.62
rrefn refn_board vrefn 10
crefn vrefn 0 100n
vcm_source cm_board 0 0.9
rcm cm_board vcm 10
ccm vcm 0 100n
iibias vdd ibias 10u

* pumped rail with its reservoir
vboost_source boost_pump 0 1.85
rboost boost_pump vboost 20
cboost vboost 0 100p

xbias vdd 0 ibias ib_ota ib_bb ib_bo bias
vbb ib_bb vdd 0
vbo ib_bo vdd 0
xota vdd 0 sump sumn outp outn vcm cm1 cm2 ib_ota ota
xmdac vdd 0 vboost sump sumn outp outn vcm vrefp vrefn
+ a_sv a_sa a_fo a_co a_rp a_rn a_rz a_fz b_sv b_sa b_fo b_co b_rp b_rn b_rz b_fz 0 mdac
xladder vrefp vrefn thh thl 0 ladder
xhi vdd 0 outp outn thh thl ck qhi comparator
xlo vdd 0 outp outn thl thh ck qlo comparator

* wire estimates: output run to the comparators, open sampler switch on the summing nodes
cwop outp 0 20f
cwon outn 0 20f
cwsp sump 0 15f
cwsn sumn 0 15f

* these paths fix the operating point of the nodes that float at dc, at the state that reset and
* the CMFB refresh reach. The summing nodes hang on 1 GH chokes, which keep their dc current
* through the run. The CMFB node needs a resistor, because a choke there stops the transient at
* its first step at ss_hot, and 1 Gohm outweighs the junction leakage at 125 C where 1 Tohm does
* not. It disturbs the common mode only.
bservo servo 0 v = v(xota.vbn) + 10 * ((v(outp) + v(outn)) / 2 - v(vcm))
rservo servo xota.cmc 1e9
ldcp outp sump 1g
ldcn outn sumn 1g

* sequencer edges through 1 kohm, n counted in 8 ns periods from 16 ns. Set A holds a zero
* residue from n = 2. At the strobe k = 10 set B stops sampling, at k+1 everything is released,
* and at k+2 set B closes with D = -1, so the output steps from zero to +Vref, the largest output
* that the comparator tolerance allows. The CMFB refresh capacitors also reach the output at k+2.
* Set B then holds for 25 periods, with the CMFB phase frozen and no further strobe, so that the
* final value is reached.
va_sv a_sv_drv 0 pwl(0 {vdd} 24n {vdd} 24.15n 0 112n 0 112.15n {vdd})
ra_sv a_sv_drv a_sv 1k
va_sa a_sa_drv 0 pwl(0 0 32n 0 32.15n {vdd} 104n {vdd} 104.15n 0)
ra_sa a_sa_drv a_sa 1k
va_fo a_fo_drv 0 pwl(0 0 32n 0 32.15n {vdd} 104n {vdd} 104.15n 0 112n 0 112.15n {vdd})
ra_fo a_fo_drv a_fo 1k
va_co a_co_drv 0 pwl(0 0 32n 0 32.15n {vdd} 104n {vdd} 104.15n 0 112n 0 112.15n {vdd})
ra_co a_co_drv a_co 1k
va_rp a_rp_drv 0 pwl(0 0)
ra_rp a_rp_drv a_rp 1k
va_rn a_rn_drv 0 pwl(0 0)
ra_rn a_rn_drv a_rn 1k
va_rz a_rz_drv 0 pwl(0 {vdd} 24n {vdd} 24.15n 0)
ra_rz a_rz_drv a_rz 1k
va_fz a_fz_drv 0 pwl(0 {vdd} 24n {vdd} 24.15n 0)
ra_fz a_fz_drv a_fz 1k
vb_sv b_sv_drv 0 pwl(0 0 32n 0 32.15n {vdd} 96n {vdd} 96.15n 0)
rb_sv b_sv_drv b_sv 1k
vb_sa b_sa_drv 0 pwl(0 {vdd} 24n {vdd} 24.15n 0 112n 0 112.15n {vdd})
rb_sa b_sa_drv b_sa 1k
vb_fo b_fo_drv 0 pwl(0 {vdd} 24n {vdd} 24.15n 0 32n 0 32.15n {vdd} 104n {vdd} 104.15n 0 112n 0 112.15n {vdd})
rb_fo b_fo_drv b_fo 1k
vb_co b_co_drv 0 pwl(0 {vdd} 24n {vdd} 24.15n 0 32n 0 32.15n {vdd} 104n {vdd} 104.15n 0)
rb_co b_co_drv b_co 1k
vb_rp b_rp_drv 0 pwl(0 0)
rb_rp b_rp_drv b_rp 1k
vb_rn b_rn_drv 0 pwl(0 0 112n 0 112.15n {vdd})
rb_rn b_rn_drv b_rn 1k
vb_rz b_rz_drv 0 pwl(0 0)
rb_rz b_rz_drv b_rz 1k
vb_fz b_fz_drv 0 pwl(0 0)
rb_fz b_fz_drv b_fz 1k
vck ck_drv 0 pwl(0 0 96n 0 96.15n {vdd} 104n {vdd} 104.15n 0)
rck ck_drv ck 1k
vcm1 cm1_drv 0 pwl(0 0 48n 0 48.15n {vdd} 104n {vdd} 104.15n 0)
rcm1 cm1_drv cm1 1k
vcm2 cm2_drv 0 pwl(0 {vdd} 40n {vdd} 40.15n 0 112n 0 112.15n {vdd})
rcm2 cm2_drv cm2 1k

.control
set wr_singlescale
set wr_vecnames
save outp outn b_sa
tran 20p 320n 0 50p
let vdiff = v(outp) - v(outn)
let make = v(b_sa)
wrdata settle.txt vdiff make
.endc
.end
