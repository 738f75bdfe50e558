* whirladc sequencer bridge
.subckt seq_bridge clk rst_n d1 d2 db samp en_t en_b en_p
+ at0 at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15
+ ab0 ab1 ab2 ab3 ab4 ab5
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd_dig vss

* sense the logic inputs
ainputs [clk rst_n d1 d2 db] [clk_d rst_n_d d1_d d2_d db_d] seq_sense
.model seq_sense adc_bridge in_low={0.45*vdd_dig} in_high={0.55*vdd_dig}
+ rise_delay=50p fall_delay=50p

* sequencer logic
alogic [clk_d rst_n_d d1_d d2_d db_d] [samp_d en_t_d en_b_d en_p_d at0_d at1_d at2_d at3_d at4_d
+ at5_d at6_d at7_d at8_d at9_d at10_d at11_d at12_d at13_d at14_d at15_d ab0_d ab1_d ab2_d
+ ab3_d ab4_d ab5_d bt0_d bt1_d bt2_d bt3_d bt4_d bt5_d bt6_d bt7_d bt8_d bt9_d bt10_d bt11_d
+ bt12_d bt13_d bt14_d bt15_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d
+ code8_d code9_d valid_d] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/cosim/whirladc_seq_cosim.so" delay=200p

* drive the core pins through kit buffers
adrive [samp_d en_t_d en_b_d en_p_d at0_d at1_d at2_d at3_d at4_d at5_d at6_d at7_d at8_d at9_d
+ at10_d at11_d at12_d at13_d at14_d at15_d ab0_d ab1_d ab2_d ab3_d ab4_d ab5_d bt0_d bt1_d
+ bt2_d bt3_d bt4_d bt5_d bt6_d bt7_d bt8_d bt9_d bt10_d bt11_d bt12_d bt13_d bt14_d bt15_d]
+ [samp_a en_t_a en_b_a en_p_a at0_a at1_a at2_a at3_a at4_a at5_a at6_a at7_a at8_a at9_a
+ at10_a at11_a at12_a at13_a at14_a at15_a ab0_a ab1_a ab2_a ab3_a ab4_a ab5_a bt0_a bt1_a
+ bt2_a bt3_a bt4_a bt5_a bt6_a bt7_a bt8_a bt9_a bt10_a bt11_a bt12_a bt13_a bt14_a bt15_a]
+ seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd_dig} out_undef={0.5*vdd_dig}
+ t_rise=50p t_fall=50p
Xbuf_samp samp samp_a vdd_dig vss sg13g2_buf_1
Xbuf_en_t en_t en_t_a vdd_dig vss sg13g2_buf_1
Xbuf_en_b en_b en_b_a vdd_dig vss sg13g2_buf_1
Xbuf_en_p en_p en_p_a vdd_dig vss sg13g2_buf_1
Xbuf_at0 at0 at0_a vdd_dig vss sg13g2_buf_1
Xbuf_at1 at1 at1_a vdd_dig vss sg13g2_buf_1
Xbuf_at2 at2 at2_a vdd_dig vss sg13g2_buf_1
Xbuf_at3 at3 at3_a vdd_dig vss sg13g2_buf_1
Xbuf_at4 at4 at4_a vdd_dig vss sg13g2_buf_1
Xbuf_at5 at5 at5_a vdd_dig vss sg13g2_buf_1
Xbuf_at6 at6 at6_a vdd_dig vss sg13g2_buf_1
Xbuf_at7 at7 at7_a vdd_dig vss sg13g2_buf_1
Xbuf_at8 at8 at8_a vdd_dig vss sg13g2_buf_1
Xbuf_at9 at9 at9_a vdd_dig vss sg13g2_buf_1
Xbuf_at10 at10 at10_a vdd_dig vss sg13g2_buf_1
Xbuf_at11 at11 at11_a vdd_dig vss sg13g2_buf_1
Xbuf_at12 at12 at12_a vdd_dig vss sg13g2_buf_1
Xbuf_at13 at13 at13_a vdd_dig vss sg13g2_buf_1
Xbuf_at14 at14 at14_a vdd_dig vss sg13g2_buf_1
Xbuf_at15 at15 at15_a vdd_dig vss sg13g2_buf_1
Xbuf_ab0 ab0 ab0_a vdd_dig vss sg13g2_buf_1
Xbuf_ab1 ab1 ab1_a vdd_dig vss sg13g2_buf_1
Xbuf_ab2 ab2 ab2_a vdd_dig vss sg13g2_buf_1
Xbuf_ab3 ab3 ab3_a vdd_dig vss sg13g2_buf_1
Xbuf_ab4 ab4 ab4_a vdd_dig vss sg13g2_buf_1
Xbuf_ab5 ab5 ab5_a vdd_dig vss sg13g2_buf_1
Xbuf_bt0 bt0 bt0_a vdd_dig vss sg13g2_buf_1
Xbuf_bt1 bt1 bt1_a vdd_dig vss sg13g2_buf_1
Xbuf_bt2 bt2 bt2_a vdd_dig vss sg13g2_buf_1
Xbuf_bt3 bt3 bt3_a vdd_dig vss sg13g2_buf_1
Xbuf_bt4 bt4 bt4_a vdd_dig vss sg13g2_buf_1
Xbuf_bt5 bt5 bt5_a vdd_dig vss sg13g2_buf_1
Xbuf_bt6 bt6 bt6_a vdd_dig vss sg13g2_buf_1
Xbuf_bt7 bt7 bt7_a vdd_dig vss sg13g2_buf_1
Xbuf_bt8 bt8 bt8_a vdd_dig vss sg13g2_buf_1
Xbuf_bt9 bt9 bt9_a vdd_dig vss sg13g2_buf_1
Xbuf_bt10 bt10 bt10_a vdd_dig vss sg13g2_buf_1
Xbuf_bt11 bt11 bt11_a vdd_dig vss sg13g2_buf_1
Xbuf_bt12 bt12 bt12_a vdd_dig vss sg13g2_buf_1
Xbuf_bt13 bt13 bt13_a vdd_dig vss sg13g2_buf_1
Xbuf_bt14 bt14 bt14_a vdd_dig vss sg13g2_buf_1
Xbuf_bt15 bt15 bt15_a vdd_dig vss sg13g2_buf_1

* code and valid for the bench
areport [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d
+ valid_d] [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid] seq_report
.model seq_report dac_bridge out_low=0 out_high={vdd_dig} out_undef={0.5*vdd_dig}
+ t_rise=50p t_fall=50p
.ends seq_bridge
