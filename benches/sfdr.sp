* sfdr: tracking linearity of the sampler through its first hold transfer

.include ../spice/azurite_adc.spice

* 7.8125 MS/s is 16 clk periods a sample; 64 samples hold 2023 input periods. The CMFB takes
* about nine samples to bring the outputs up from where the operating point leaves them, so the
* record follows twelve samples of warm-up.
.param tclk=8n tcycle={16*tclk} tstart=256n samples=76
.param fin={2023/64/tcycle} amplitude=0.25 cmi=0.9 tedge=100p
.param high={vdd}

.include board.spice

* driver, 1 Vppd differential, 50 ohm a side
vdriver_p drive_p 0 sin({cmi} {amplitude} {fin} 0 0 0)
vdriver_n drive_n 0 sin({cmi} {-amplitude} {fin} 0 0 0)
rdriver_p drive_p inp 50
rdriver_n drive_n inn 50

* rails and bias
xbias vdd vss ibias ib_ota ib_bb ib_bo bias
xboost vdd vss pump vcm vboost ib_bo boost
xbridge_bias vdd vss vboost vgh inp inn ib_bb bridge_bias

* sampler into the ota with set A as its hold-transfer feedback and set B as its next load
xsampler vdd vss vboost vgh inp inn vcm sump sumn bs bt br 0 0 0 0 sampler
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

* routing between blocks, estimated
cwire_sump sump vss 8f
cwire_sumn sumn vss 8f
cwire_outp outp vss 15f
cwire_outn outn vss 15f

* start from the regulated rail, so the bridge loop is settled for the whole record;
* start-up from zero is the startup bench's. The summing nodes start where leakage puts them,
* so sfdr.py fails the run if their common mode still moves during the record.
.ic v(vboost)=1.85

.options klu
.tran 0.2n {tstart+samples*tcycle+2*tclk}

.control
save vdd ck bs outp outn sump sumn xsampler.b2p xsampler.b2n xsampler.botp xsampler.botn vboost
run
* the rail over the record from tstart = 256 ns, which benches/rails.py holds within 3 % of 1.85 V
meas tran vboost_low min v(vboost) from=256n
meas tran vboost_high max v(vboost) from=256n
let strobe = v(ck)
let heldp = v(xsampler.b2p) - v(xsampler.botp)
let heldn = v(xsampler.b2n) - v(xsampler.botn)
let sumcm = (v(sump) + v(sumn)) / 2
set wr_singlescale
set wr_vecnames
wrdata sfdr.data vdd strobe bs outp outn heldp heldn sumcm
.endc

.end
