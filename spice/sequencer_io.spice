.subckt sequencer_io vdd vss clk rst_n enable test_hold dhi dlo bs bt
+ br a_sv a_sa a_fo a_co a_rp a_rn a_rz a_fz b_sv
+ b_sa b_fo b_co b_rp b_rn b_rz b_fz ck cm1 cm2 pump eq
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ valid

* inputs to logic
ainputs [clk rst_n enable test_hold dhi dlo]
+ [d_clk d_rst_n d_enable d_test_hold d_dhi d_dlo] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* outputs in the order of Vlng.h, result[10:0] then controls[23:0], msb first
asequencer [d_clk d_rst_n d_enable d_test_hold d_dhi d_dlo]
+ [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+ d_bs d_bt d_br d_a_sv d_a_sa d_a_fo d_a_co d_a_rp d_a_rn d_a_rz d_a_fz
+ d_b_sv d_b_sa d_b_fo d_b_co d_b_rp d_b_rn d_b_rz d_b_fz d_ck d_cm1 d_cm2 d_pump d_eq] sequencer_model
.model sequencer_model d_cosim(simulation="$ROOT/build/sequencer/sequencer.so" delay=150p)

* logic to analog, inverted, 100 ps edges
aoutputs [d_bs d_bt d_br d_a_sv d_a_sa d_a_fo d_a_co d_a_rp d_a_rn d_a_rz d_a_fz
+ d_b_sv d_b_sa d_b_fo d_b_co d_b_rp d_b_rn d_b_rz d_b_fz d_ck d_cm1 d_cm2 d_pump d_eq]
+ [bs_a bt_a br_a a_sv_a a_sa_a a_fo_a a_co_a a_rp_a a_rn_a a_rz_a a_fz_a
+ b_sv_a b_sa_a b_fo_a b_co_a b_rp_a b_rn_a b_rz_a b_fz_a ck_a cm1_a cm2_a pump_a eq_a] to_analog
.model to_analog dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* The code and valid outputs leave the macro and load no analog block, so they come straight
* from the bridge. A kit inverter on each would add 22 transistors to every whole-circuit run.
acode [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_valid]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid] to_pin
.model to_pin dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* one kit inverter drives each control, as the output stage of a flip-flop would
xinv_bs bs_a vss vss vdd vdd bs sky130_fd_sc_hd__inv_1
xinv_bt bt_a vss vss vdd vdd bt sky130_fd_sc_hd__inv_1
xinv_br br_a vss vss vdd vdd br sky130_fd_sc_hd__inv_1
xinv_a_sv a_sv_a vss vss vdd vdd a_sv sky130_fd_sc_hd__inv_1
xinv_a_sa a_sa_a vss vss vdd vdd a_sa sky130_fd_sc_hd__inv_1
xinv_a_fo a_fo_a vss vss vdd vdd a_fo sky130_fd_sc_hd__inv_1
xinv_a_co a_co_a vss vss vdd vdd a_co sky130_fd_sc_hd__inv_1
xinv_a_rp a_rp_a vss vss vdd vdd a_rp sky130_fd_sc_hd__inv_1
xinv_a_rn a_rn_a vss vss vdd vdd a_rn sky130_fd_sc_hd__inv_1
xinv_a_rz a_rz_a vss vss vdd vdd a_rz sky130_fd_sc_hd__inv_1
xinv_a_fz a_fz_a vss vss vdd vdd a_fz sky130_fd_sc_hd__inv_1
xinv_b_sv b_sv_a vss vss vdd vdd b_sv sky130_fd_sc_hd__inv_1
xinv_b_sa b_sa_a vss vss vdd vdd b_sa sky130_fd_sc_hd__inv_1
xinv_b_fo b_fo_a vss vss vdd vdd b_fo sky130_fd_sc_hd__inv_1
xinv_b_co b_co_a vss vss vdd vdd b_co sky130_fd_sc_hd__inv_1
xinv_b_rp b_rp_a vss vss vdd vdd b_rp sky130_fd_sc_hd__inv_1
xinv_b_rn b_rn_a vss vss vdd vdd b_rn sky130_fd_sc_hd__inv_1
xinv_b_rz b_rz_a vss vss vdd vdd b_rz sky130_fd_sc_hd__inv_1
xinv_b_fz b_fz_a vss vss vdd vdd b_fz sky130_fd_sc_hd__inv_1
xinv_ck ck_a vss vss vdd vdd ck sky130_fd_sc_hd__inv_1
xinv_cm1 cm1_a vss vss vdd vdd cm1 sky130_fd_sc_hd__inv_1
xinv_cm2 cm2_a vss vss vdd vdd cm2 sky130_fd_sc_hd__inv_1
xinv_pump pump_a vss vss vdd vdd pump sky130_fd_sc_hd__inv_1
xinv_eq eq_a vss vss vdd vdd eq sky130_fd_sc_hd__inv_1
.ends sequencer_io
