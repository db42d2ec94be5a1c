* sfdr: tracking linearity of the sampler through its first hold transfer

.include ../spice/azurite_adc.spice

* 7.8125 MS/s is 16 clk periods a sample; 64 samples hold 2023 input periods
.param tclk=8n tcycle={16*tclk} tstart=256n samples=68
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
+ a_sv a_sa a_fo a_co 0 0 a_rz a_fz b_sv b_sa b_fo b_co 0 0 0 0 mdac
xladder vrefp vrefn thh thl vss ladder
xhigh vdd vss outp outn thh thl strobe dhi comparator
xlow vdd vss outp outn thl thh strobe dlo comparator

* phases of one 16-period cycle, n = 0 at the sampling instant:
* bs low 0..12, a reset outside 1..12, a in feedback 2..11, b_sv 2..10, b_sa 12..17,
* b o-plates 2..11 and 12..17, bt 3..11, br 4..12, strobe 10..11, cm1 3..10, cm2 11..18,
* pump 3..4 and 11..12
vbs bs_drive 0 pulse({high} 0 {tstart} {tedge} {tedge} {12*tclk-tedge} {tcycle})
va_reset a_reset_drive 0 pulse({high} 0 {tstart+1*tclk} {tedge} {tedge} {11*tclk-tedge} {tcycle})
va_feedback a_feedback_drive 0 pulse(0 {high} {tstart+2*tclk} {tedge} {tedge} {9*tclk-tedge} {tcycle})
vb_sa b_sa_drive 0 pulse(0 {high} {tstart+12*tclk} {tedge} {tedge} {5*tclk-tedge} {tcycle})
vb_sv b_sv_drive 0 pulse(0 {high} {tstart+2*tclk} {tedge} {tedge} {8*tclk-tedge} {tcycle})
vb_plates b_plates_drive 0 pwl(0 0 {tclk} 0 {tclk+tedge} {high} {10*tclk} {high} {10*tclk+tedge} 0
+ {11*tclk} 0 {11*tclk+tedge} {high} {16*tclk-tedge} {high} {16*tclk} 0) r=0 td={tstart+tclk}
vbt bt_drive 0 pulse(0 {high} {tstart+3*tclk} {tedge} {tedge} {8*tclk-tedge} {tcycle})
vbr br_drive 0 pulse(0 {high} {tstart+4*tclk} {tedge} {tedge} {8*tclk-tedge} {tcycle})
vstrobe strobe_drive 0 pulse(0 {high} {tstart+10*tclk} {tedge} {tedge} {tclk-tedge} {tcycle})
vcm1 cm1_drive 0 pulse(0 {high} {tstart+3*tclk} {tedge} {tedge} {7*tclk-tedge} {tcycle/2})
vcm2 cm2_drive 0 pulse(0 {high} {tstart+11*tclk} {tedge} {tedge} {7*tclk-tedge} {tcycle/2})
vpump pump_drive 0 pulse(0 {high} {tstart+3*tclk} {tedge} {tedge} {tclk-tedge} {tcycle/2})

* each control through the output resistance of a logic driver
rbs bs_drive bs 1k
ra_sv a_reset_drive a_sv 1k
ra_rz a_reset_drive a_rz 1k
ra_fz a_reset_drive a_fz 1k
ra_sa a_feedback_drive a_sa 1k
ra_fo a_feedback_drive a_fo 1k
ra_co a_feedback_drive a_co 1k
rb_sa b_sa_drive b_sa 1k
rb_fo b_plates_drive b_fo 1k
rb_co b_plates_drive b_co 1k
rb_sv b_sv_drive b_sv 1k
rbt bt_drive bt 1k
rbr br_drive br 1k
rstrobe strobe_drive strobe 1k
rcm1 cm1_drive cm1 1k
rcm2 cm2_drive cm2 1k
rpump pump_drive pump 1k

* routing between blocks, estimated
cwire_sump sump vss 8f
cwire_sumn sumn vss 8f
cwire_outp outp vss 15f
cwire_outn outn vss 15f

* start from the regulated rail, so the bridge loop is settled for the whole record;
* start-up from zero is the startup bench's
.ic v(vboost)=1.85

.options klu
.tran 0.2n {tstart+samples*tcycle+2*tclk}

.control
save vdd strobe outp outn
run
set wr_singlescale
set wr_vecnames
wrdata sfdr.data vdd strobe outp outn
.endc

.end
