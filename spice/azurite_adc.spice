* azurite_adc top level

.include sequencer_io.spice

.subckt azurite_adc vdd vss inp inn vcm vrefp vrefn ibias clk rst_n enable test_hold
+ trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid

* bias and rails
xbias vdd vss ibias ib_ota ib_bb ib_bo bias
xboost vdd vss pump vcm vboost ib_bo boost
xbridge_bias vdd vss vboost vgh inp inn ib_bb bridge_bias

* signal path
xsampler vdd vss vboost vgh inp inn vcm sump sumn bs bt br trim0 trim1 trim2 trim3 sampler
xota vdd vss sump sumn outp outn vcm cm1 cm2 ib_ota ota
xmdac vdd vss vboost sump sumn outp outn vcm vrefp vrefn
+ a_sv a_sa a_fo a_co a_rp a_rn a_rz a_fz b_sv b_sa b_fo b_co b_rp b_rn b_rz b_fz eq mdac

* decisions
xladder vrefp vrefn thh thl vss ladder
xhigh vdd vss outp outn thh thl ck dhi comparator
xlow vdd vss outp outn thl thh ck dlo comparator

xsequencer vdd vss clk rst_n enable test_hold dhi dlo bs bt br
+ a_sv a_sa a_fo a_co a_rp a_rn a_rz a_fz b_sv b_sa b_fo b_co b_rp b_rn b_rz b_fz ck cm1 cm2 pump eq
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid sequencer_io

* routing between blocks, estimated
cwire_sump sump vss 8f
cwire_sumn sumn vss 8f
cwire_outp outp vss 15f
cwire_outn outn vss 15f
cwire_vboost vboost vss 20f
cwire_vgh vgh vss 10f
.ends azurite_adc
