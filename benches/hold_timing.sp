* hold_timing: hold feedthrough of a 200 MHz tone in the converter's own hold timing

.include ../spice/azurite_adc.spice

* 7.8125 MS/s as in sfdr. 200 MHz is 25.6 input periods a cycle, so five cycles see the hold at
* five phases 72 degrees apart.
.param tclk=8n tcycle={16*tclk} tstart=256n warmup=12 full=5 gated=10 samples_total={warmup+full+gated}
.param fin=200e6 amplitude=0.25 cmi=0.9 tedge=100p
.param high={vdd} trim=0

.include board.spice

* driver, 1 Vppd differential, 50 ohm a side. After the warm-up, five full cycles give the
* transfer gain. In the gated cycles that follow, the tone is off at the sampling instant and on
* from 4 ns after it until the track starts, so their captures hold the feedthrough alone and no
* sampling jitter. The gate source is a bench instrument.
bgate gate 0 v = 1
+ - (floor((time-{tstart})/{tcycle}) >= {warmup+full})
+ * (1 - min(1, uramp((time-{tstart}) - floor((time-{tstart})/{tcycle})*{tcycle} - 4n)*1e9))
+ - (floor((time-{tstart})/{tcycle}) >= {warmup+full-1})
+ * (1 - min(1, uramp({12*tclk} - ((time-{tstart}) - floor((time-{tstart})/{tcycle})*{tcycle}))*1e9))
rgate gate 0 1k
bdriver_p drive_p 0 v = {cmi} + {amplitude} * sin(2*pi*{fin}*time) * v(gate)
bdriver_n drive_n 0 v = {cmi} - {amplitude} * sin(2*pi*{fin}*time) * v(gate)
rdriver_p drive_p inp 50
rdriver_n drive_n inn 50

* trim code on static pins
vtrim0 trim0 0 {high*(trim - 2*floor(trim/2))}
vtrim1 trim1 0 {high*(floor(trim/2) - 2*floor(trim/4))}
vtrim2 trim2 0 {high*(floor(trim/4) - 2*floor(trim/8))}
vtrim3 trim3 0 {high*floor(trim/8)}

* rails and bias
xbias vdd vss ibias ib_ota ib_bb ib_bo bias
xboost vdd vss pump vcm vboost ib_bo boost
xbridge_bias vdd vss vboost vgh inp inn ib_bb bridge_bias

* sampler into the ota with set A as its hold-transfer feedback and set B as its next load
xsampler vdd vss vboost vgh inp inn vcm sump sumn bs bt br trim0 trim1 trim2 trim3 sampler
xota vdd vss sump sumn outp outn vcm cm1 cm2 ib_ota ota
xmdac vdd vss vboost sump sumn outp outn vcm vrefp vrefn
+ a_sv a_sa a_fo a_co a_rp a_rn a_rz a_fz b_sv b_sa b_fo b_co b_rp b_rn b_rz b_fz eq mdac
xladder vrefp vrefn thh thl vss ladder
xhigh vdd vss outp outn thh thl ck dhi comparator
xlow vdd vss outp outn thl thh ck dlo comparator

* Phases of one 16-period cycle, period 0 starting at the sampling instant. Periods 0 to 11
* follow the sequencer's conversion frame and periods 12 to 15 its track periods before the
* sampling instant, so each source starts in its track level; tests/test_sfdr_schedule.py holds
* them to the RTL.
vbs bs_drive 0 pulse({high} 0 {tstart} {tedge} {tedge} {12*tclk-tedge} {tcycle})
vbt bt_drive 0 pulse(0 {high} {tstart+3*tclk} {tedge} {tedge} {8*tclk-tedge} {tcycle})
vbr br_drive 0 pulse(0 {high} {tstart+4*tclk} {tedge} {tedge} {8*tclk-tedge} {tcycle})
va_reset a_reset_drive 0 pulse({high} 0 {tstart+tclk} {tedge} {tedge} {11*tclk-tedge} {tcycle})
va_sa a_sa_drive 0 pulse(0 {high} {tstart+2*tclk} {tedge} {tedge} {9*tclk-tedge} {tcycle})
va_plates a_plates_drive 0 pulse(0 {high} {tstart+2*tclk} {tedge} {tedge} {10*tclk-tedge} {tcycle})
vb_sv b_sv_drive 0 pulse(0 {high} {tstart+2*tclk} {tedge} {tedge} {8*tclk-tedge} {tcycle})
vb_sa b_sa_drive 0 pulse({high} 0 {tstart+tclk} {tedge} {tedge} {11*tclk-tedge} {tcycle})
vb_co b_co_drive 0 pulse({high} 0 {tstart+11*tclk} {tedge} {tedge} {tclk-tedge} {tcycle})
vck ck_drive 0 pulse(0 {high} {tstart+10*tclk} {tedge} {tedge} {tclk-tedge} {tcycle})
vcm1 cm1_drive 0 pulse(0 {high} {tstart+4*tclk} {tedge} {tedge} {7*tclk-tedge} {tcycle})
vcm2 cm2_drive 0 pulse({high} 0 {tstart+3*tclk} {tedge} {tedge} {9*tclk-tedge} {tcycle})
vpump pump_drive 0 pulse(0 {high} {tstart+3*tclk} {tedge} {tedge} {tclk-tedge} {tcycle/2})
veq eq_drive 0 pulse(0 {high} {tstart+11*tclk} {tedge} {tedge} {tclk/2-tedge} {tcycle})
vhigh high_drive 0 {high}

* each control through the output resistance of a logic driver
rbs bs_drive bs 1k
rbt bt_drive bt 1k
rbr br_drive br 1k
ra_sv a_reset_drive a_sv 1k
ra_sa a_sa_drive a_sa 1k
ra_fo a_plates_drive a_fo 1k
ra_co a_plates_drive a_co 1k
ra_rp a_rp 0 1k
ra_rn a_rn 0 1k
ra_rz a_reset_drive a_rz 1k
ra_fz a_reset_drive a_fz 1k
rb_sv b_sv_drive b_sv 1k
rb_sa b_sa_drive b_sa 1k
rb_fo high_drive b_fo 1k
rb_co b_co_drive b_co 1k
rb_rp b_rp 0 1k
rb_rn b_rn 0 1k
rb_rz b_rz 0 1k
rb_fz b_fz 0 1k
rck ck_drive ck 1k
rcm1 cm1_drive cm1 1k
rcm2 cm2_drive cm2 1k
rpump pump_drive pump 1k
req eq_drive eq 1k


* static rig as the feedthrough bench builds it, a bench instrument for comparison: its own
* sampler, bridge_bias and boost with the bridges held closed, a continuous tone,
* the same trim code, read at the bridge output
bstatic_p static_drive_p 0 v = {cmi} + {amplitude} * sin(2*pi*{fin}*time)
bstatic_n static_drive_n 0 v = {cmi} - {amplitude} * sin(2*pi*{fin}*time)
rstatic_p static_drive_p static_inp 50
rstatic_n static_drive_n static_inn 50
istatic_bb static_ib 0 10u
xstatic_bias vdd vss static_vboost static_vgh static_inp static_inn static_ib bridge_bias
istatic_bo static_ibo 0 5u
xstatic_boost vdd vss static_pump vcm static_vboost static_ibo boost
xstatic vdd vss static_vboost static_vgh static_inp static_inn vcm static_sump static_sumn
+ static_closed 0 static_closed trim0 trim1 trim2 trim3 sampler
cstatic_sump static_sump vcm 0.5p
cstatic_sumn static_sumn vcm 0.5p
* bs and br rise after the start, so that their level shifters latch the right way
vstatic_closed static_closed_drive 0 pulse(0 {high} 10n {tedge} {tedge} 1 2)
rstatic_closed static_closed_drive static_closed 100
rstatic_pump pump_drive static_pump 1k

* routing between blocks, estimated
cwire_sump sump vss 8f
cwire_sumn sumn vss 8f
cwire_outp outp vss 15f
cwire_outn outn vss 15f

* start from the regulated rail, so the bridge loop is settled for the whole record;
* start-up from zero is the startup bench's
.ic v(vboost)=1.85 v(static_vboost)=1.85 v(xstatic_boost.start)=0

.options klu
.tran 0.2n {tstart+samples_total*tcycle+2*tclk}

.control
save vdd ck bs outp outn gate xsampler.b2p xsampler.b2n xsampler.botp xsampler.botn
+ static_inp static_inn xstatic.b2p xstatic.b2n
run
let strobe = v(ck)
let heldp = v(xsampler.b2p) - v(xsampler.botp)
let heldn = v(xsampler.b2n) - v(xsampler.botn)
let static_in = v(static_inp) - v(static_inn)
let static_top = v(xstatic.b2p) - v(xstatic.b2n)
set wr_singlescale
set wr_vecnames
wrdata hold_timing.data vdd strobe bs outp outn heldp heldn gate static_in static_top
.endc

.end
