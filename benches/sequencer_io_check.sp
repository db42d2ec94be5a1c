sequencer_io smoke test: frame timing, valid and codes for fixed decisions

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sequencer_io.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* 125 MHz clock, first rising edge at 4 ns
vclk clk_s 0 pulse(0 {vdd} 3.95n 100p 100p 3.9n 8n)
rclk clk_s clk 50
cclk clk 0 20f

* rst_n released between edges; the first frame starts 150 periods later, at 1228 ns
vrst rst_s 0 pwl(0 0 30n 0 30.2n {vdd})
rrst rst_s rst_n 1k
ven en_s 0 {vdd}
ren en_s enable 1k
vth th_s 0 0
rth th_s test_hold 1k

* fixed decisions in place of the comparators, changed away from the k+1 edges
* frame 1: D1..D3 = +1, rest 0 (code 960); frame 2: all 0 (code 512);
* frame 3: D1, D2 = -1, rest +1 (code 255)
vhi hi_s 0 pwl(0 0 1200n 0 1200.2n {vdd} 1470n {vdd} 1470.2n 0 5420n 0 5420.2n {vdd})
rhi hi_s dhi 1k
vlo lo_s 0 pwl(0 {vdd} 5250n {vdd} 5250.2n 0 5420n 0 5420.2n {vdd})
rlo lo_s dlo 1k

xseq vdd vss clk rst_n enable test_hold dhi dlo bs bt br a_sv
+ a_sa a_fo a_co a_rp a_rn a_rz a_fz b_sv b_sa b_fo b_co b_rp
+ b_rn b_rz b_fz ck cm1 cm2 pump eq code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 valid sequencer_io

* local driver inputs of the blocks
cbs bs 0 5f
cbt bt 0 5f
cbr br 0 5f
ca_sv a_sv 0 5f
ca_sa a_sa 0 5f
ca_fo a_fo 0 5f
ca_co a_co 0 5f
ca_rp a_rp 0 5f
ca_rn a_rn 0 5f
ca_rz a_rz 0 5f
ca_fz a_fz 0 5f
cb_sv b_sv 0 5f
cb_sa b_sa 0 5f
cb_fo b_fo 0 5f
cb_co b_co 0 5f
cb_rp b_rp 0 5f
cb_rn b_rn 0 5f
cb_rz b_rz 0 5f
cb_fz b_fz 0 5f
cck ck 0 5f
ccm1 cm1 0 5f
ccm2 cm2 0 5f
cpump pump 0 5f
ceq eq 0 5f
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

.tran 100p 6000n
.save v(clk) v(bs) v(valid) v(ck) v(cm1) v(cm2) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

* frame spacing in clk periods
.meas tran t_bs1 when v(bs)={vdd/2} fall=1
.meas tran t_valid1 when v(valid)={vdd/2} rise=1
.meas tran t_bs2 when v(bs)={vdd/2} fall=2
.meas tran t_valid2 when v(valid)={vdd/2} rise=2
.meas tran t_bs3 when v(bs)={vdd/2} fall=3
.meas tran t_valid3 when v(valid)={vdd/2} rise=3
.meas tran first_frame_ns param='t_bs1*1e9'
.meas tran bs_period_1 param='(t_bs2 - t_bs1)/8n'
.meas tran bs_period_2 param='(t_bs3 - t_bs2)/8n'
.meas tran valid_period_1 param='(t_valid2 - t_valid1)/8n'
.meas tran valid_period_2 param='(t_valid3 - t_valid2)/8n'
.meas tran valid_delay param='(t_valid1 - t_bs1)/8n'
.meas tran valid_width trig v(valid) val={vdd/2} rise=1 targ v(valid) val={vdd/2} fall=1
.meas tran valid_width_periods param='valid_width/8n'
.meas tran t_strobe10 when v(ck)={vdd/2} rise=10
.meas tran t_strobe11 when v(ck)={vdd/2} rise=11
.meas tran ten_strobes_in_frame_1 param='(t_strobe10 < t_bs2)*(t_strobe11 > t_bs2)'

* code read after each valid pulse
.meas tran b0_1 find v(code0) when v(valid)={vdd/2} fall=1
.meas tran b1_1 find v(code1) when v(valid)={vdd/2} fall=1
.meas tran b2_1 find v(code2) when v(valid)={vdd/2} fall=1
.meas tran b3_1 find v(code3) when v(valid)={vdd/2} fall=1
.meas tran b4_1 find v(code4) when v(valid)={vdd/2} fall=1
.meas tran b5_1 find v(code5) when v(valid)={vdd/2} fall=1
.meas tran b6_1 find v(code6) when v(valid)={vdd/2} fall=1
.meas tran b7_1 find v(code7) when v(valid)={vdd/2} fall=1
.meas tran b8_1 find v(code8) when v(valid)={vdd/2} fall=1
.meas tran b9_1 find v(code9) when v(valid)={vdd/2} fall=1
.meas tran code_1 param='(b0_1 > vdd/2)*1 + (b1_1 > vdd/2)*2 + (b2_1 > vdd/2)*4 + (b3_1 > vdd/2)*8 + (b4_1 > vdd/2)*16 + (b5_1 > vdd/2)*32 + (b6_1 > vdd/2)*64 + (b7_1 > vdd/2)*128 + (b8_1 > vdd/2)*256 + (b9_1 > vdd/2)*512'
.meas tran b0_2 find v(code0) when v(valid)={vdd/2} fall=2
.meas tran b1_2 find v(code1) when v(valid)={vdd/2} fall=2
.meas tran b2_2 find v(code2) when v(valid)={vdd/2} fall=2
.meas tran b3_2 find v(code3) when v(valid)={vdd/2} fall=2
.meas tran b4_2 find v(code4) when v(valid)={vdd/2} fall=2
.meas tran b5_2 find v(code5) when v(valid)={vdd/2} fall=2
.meas tran b6_2 find v(code6) when v(valid)={vdd/2} fall=2
.meas tran b7_2 find v(code7) when v(valid)={vdd/2} fall=2
.meas tran b8_2 find v(code8) when v(valid)={vdd/2} fall=2
.meas tran b9_2 find v(code9) when v(valid)={vdd/2} fall=2
.meas tran code_2 param='(b0_2 > vdd/2)*1 + (b1_2 > vdd/2)*2 + (b2_2 > vdd/2)*4 + (b3_2 > vdd/2)*8 + (b4_2 > vdd/2)*16 + (b5_2 > vdd/2)*32 + (b6_2 > vdd/2)*64 + (b7_2 > vdd/2)*128 + (b8_2 > vdd/2)*256 + (b9_2 > vdd/2)*512'
.meas tran b0_3 find v(code0) when v(valid)={vdd/2} fall=3
.meas tran b1_3 find v(code1) when v(valid)={vdd/2} fall=3
.meas tran b2_3 find v(code2) when v(valid)={vdd/2} fall=3
.meas tran b3_3 find v(code3) when v(valid)={vdd/2} fall=3
.meas tran b4_3 find v(code4) when v(valid)={vdd/2} fall=3
.meas tran b5_3 find v(code5) when v(valid)={vdd/2} fall=3
.meas tran b6_3 find v(code6) when v(valid)={vdd/2} fall=3
.meas tran b7_3 find v(code7) when v(valid)={vdd/2} fall=3
.meas tran b8_3 find v(code8) when v(valid)={vdd/2} fall=3
.meas tran b9_3 find v(code9) when v(valid)={vdd/2} fall=3
.meas tran code_3 param='(b0_3 > vdd/2)*1 + (b1_3 > vdd/2)*2 + (b2_3 > vdd/2)*4 + (b3_3 > vdd/2)*8 + (b4_3 > vdd/2)*16 + (b5_3 > vdd/2)*32 + (b6_3 > vdd/2)*64 + (b7_3 > vdd/2)*128 + (b8_3 > vdd/2)*256 + (b9_3 > vdd/2)*512'
.meas tran code_errors param='(code_1 != 960) + (code_2 != 512) + (code_3 != 255)'

* cmfb phases run and never overlap
.meas tran cm_overlap max par('v(cm1)*v(cm2)') from=100n to=6000n
.meas tran cm1_period trig v(cm1) val={vdd/2} rise=2 targ v(cm1) val={vdd/2} rise=3
.meas tran cm1_period_periods param='cm1_period/8n'
.end
