* whirladc core
.subckt whirladc_core vinp vinn vref ibias clk samp en_t en_b en_p
+ at0 at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15
+ ab0 ab1 ab2 ab3 ab4 ab5
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15
+ d1 d2 db vdd vss

* level the control bits down to vlow for the drivers, complement for the P halves
* Driver gates at vdd put vdd plus a kicked bottom plate's undershoot across the pulldown
* at the fast corner, so every driver control swings between vss and sampctl's control rail.
Xi_at0 at0 atb0 vlow vss ctlinv
Xi_at1 at1 atb1 vlow vss ctlinv
Xi_at2 at2 atb2 vlow vss ctlinv
Xi_at3 at3 atb3 vlow vss ctlinv
Xi_at4 at4 atb4 vlow vss ctlinv
Xi_at5 at5 atb5 vlow vss ctlinv
Xi_at6 at6 atb6 vlow vss ctlinv
Xi_at7 at7 atb7 vlow vss ctlinv
Xi_at8 at8 atb8 vlow vss ctlinv
Xi_at9 at9 atb9 vlow vss ctlinv
Xi_at10 at10 atb10 vlow vss ctlinv
Xi_at11 at11 atb11 vlow vss ctlinv
Xi_at12 at12 atb12 vlow vss ctlinv
Xi_at13 at13 atb13 vlow vss ctlinv
Xi_at14 at14 atb14 vlow vss ctlinv
Xi_at15 at15 atb15 vlow vss ctlinv
Xi_bt0 bt0 btb0 vlow vss ctlinv
Xi_bt1 bt1 btb1 vlow vss ctlinv
Xi_bt2 bt2 btb2 vlow vss ctlinv
Xi_bt3 bt3 btb3 vlow vss ctlinv
Xi_bt4 bt4 btb4 vlow vss ctlinv
Xi_bt5 bt5 btb5 vlow vss ctlinv
Xi_bt6 bt6 btb6 vlow vss ctlinv
Xi_bt7 bt7 btb7 vlow vss ctlinv
Xi_bt8 bt8 btb8 vlow vss ctlinv
Xi_bt9 bt9 btb9 vlow vss ctlinv
Xi_bt10 bt10 btb10 vlow vss ctlinv
Xi_bt11 bt11 btb11 vlow vss ctlinv
Xi_bt12 bt12 btb12 vlow vss ctlinv
Xi_bt13 bt13 btb13 vlow vss ctlinv
Xi_bt14 bt14 btb14 vlow vss ctlinv
Xi_bt15 bt15 btb15 vlow vss ctlinv
Xi_ab0 ab0 abb0 vlow vss ctlinv
Xi_ab1 ab1 abb1 vlow vss ctlinv
Xi_ab2 ab2 abb2 vlow vss ctlinv
Xi_ab3 ab3 abb3 vlow vss ctlinv
Xi_ab4 ab4 abb4 vlow vss ctlinv
Xi_ab5 ab5 abb5 vlow vss ctlinv
Xn_at0 atb0 atn0 vlow vss ctlinv
Xn_at1 atb1 atn1 vlow vss ctlinv
Xn_at2 atb2 atn2 vlow vss ctlinv
Xn_at3 atb3 atn3 vlow vss ctlinv
Xn_at4 atb4 atn4 vlow vss ctlinv
Xn_at5 atb5 atn5 vlow vss ctlinv
Xn_at6 atb6 atn6 vlow vss ctlinv
Xn_at7 atb7 atn7 vlow vss ctlinv
Xn_at8 atb8 atn8 vlow vss ctlinv
Xn_at9 atb9 atn9 vlow vss ctlinv
Xn_at10 atb10 atn10 vlow vss ctlinv
Xn_at11 atb11 atn11 vlow vss ctlinv
Xn_at12 atb12 atn12 vlow vss ctlinv
Xn_at13 atb13 atn13 vlow vss ctlinv
Xn_at14 atb14 atn14 vlow vss ctlinv
Xn_at15 atb15 atn15 vlow vss ctlinv
Xn_bt0 btb0 btn0 vlow vss ctlinv
Xn_bt1 btb1 btn1 vlow vss ctlinv
Xn_bt2 btb2 btn2 vlow vss ctlinv
Xn_bt3 btb3 btn3 vlow vss ctlinv
Xn_bt4 btb4 btn4 vlow vss ctlinv
Xn_bt5 btb5 btn5 vlow vss ctlinv
Xn_bt6 btb6 btn6 vlow vss ctlinv
Xn_bt7 btb7 btn7 vlow vss ctlinv
Xn_bt8 btb8 btn8 vlow vss ctlinv
Xn_bt9 btb9 btn9 vlow vss ctlinv
Xn_bt10 btb10 btn10 vlow vss ctlinv
Xn_bt11 btb11 btn11 vlow vss ctlinv
Xn_bt12 btb12 btn12 vlow vss ctlinv
Xn_bt13 btb13 btn13 vlow vss ctlinv
Xn_bt14 btb14 btn14 vlow vss ctlinv
Xn_bt15 btb15 btn15 vlow vss ctlinv
Xn_ab0 abb0 abn0 vlow vss ctlinv
Xn_ab1 abb1 abn1 vlow vss ctlinv
Xn_ab2 abb2 abn2 vlow vss ctlinv
Xn_ab3 abb3 abn3 vlow vss ctlinv
Xn_ab4 abb4 abn4 vlow vss ctlinv
Xn_ab5 abb5 abn5 vlow vss ctlinv

* DAC A, searched (binary order B8 B16 B4 B2 B1 B1d)
Xa_p top_ap vinp gate_ap drv_en drv_enb
+ atb0 atb1 atb2 atb3 atb4 atb5 atb6 atb7 atb8 atb9 atb10 atb11 atb12 atb13 atb14 atb15
+ abb4 abb5 abb3 abb2 abb1 abb0 vref vdd vss dachalf
Xa_n top_an vinn gate_an drv_en drv_enb
+ atn0 atn1 atn2 atn3 atn4 atn5 atn6 atn7 atn8 atn9 atn10 atn11 atn12 atn13 atn14 atn15
+ abn4 abn5 abn3 abn2 abn1 abn0 vref vdd vss dachalf

* DAC B, binary capacitors tied: B8 low after sampling, B16 up, the rest low
Xb_p top_bp vinp gate_bp drv_en drv_enb
+ btb0 btb1 btb2 btb3 btb4 btb5 btb6 btb7 btb8 btb9 btb10 btb11 btb12 btb13 btb14 btb15
+ vlow vss vlow vlow vlow vlow vref vdd vss dachalf
Xb_n top_bn vinn gate_bn drv_en drv_enb
+ btn0 btn1 btn2 btn3 btn4 btn5 btn6 btn7 btn8 btn9 btn10 btn11 btn12 btn13 btn14 btn15
+ vss vlow vss vss vss vss vref vdd vss dachalf

* sampling
Xboot_ap vinp gate_ap trk vlow vdd vss bootsw
Xboot_an vinn gate_an trk vlow vdd vss bootsw
Xboot_bp vinp gate_bp trk vlow vdd vss bootsw
Xboot_bn vinn gate_bn trk vlow vdd vss bootsw
Xsampctl samp clk vx top_ap top_an top_bp top_bn trk drv_en drv_enb vlow vdd vss sampctl
Xvxgen vref vx clk vdd vss vxgen

* comparators read top N against top P, so a decision is 1 when the input lies above the DAC
Xgate clk en_t en_b en_p clk_t clk_b pre_en vdd vss cmpgate
Xtcmp1 top_an top_ap clk_t d1 d1b vdd vss tcmp
Xtcmp2 top_bn top_bp clk_t d2 d2b vdd vss tcmp
Xbpre top_an top_ap pre_p pre_n pre_en ibias vdd vss bpre
Xblatch pre_p pre_n clk_b db dbb vdd vss blatch

* Load DAC B's top plates with an idle copy of bpre, so that both DACs carry the same
* nonlinear input capacitance and their thresholds agree.
Xbpre_dummy top_bn top_bp dummy_p dummy_n vss vdd vdd vss bpre

* wire estimates
CW_clk_t clk_t vss 3f
CW_clk_b clk_b vss 3f
CW_pre_en pre_en vss 3f
CW_trk trk vss 3f
CW_drv_en drv_en vss 3f
CW_drv_enb drv_enb vss 3f
CW_vx vx vss 3f
CW_pre_p pre_p vss 3f
CW_pre_n pre_n vss 3f
.ends whirladc_core
