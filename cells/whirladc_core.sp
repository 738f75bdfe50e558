* whirladc core
.subckt whirladc_core vinp vinn vref ibias clk samp en_t en_b en_p
+ at0 at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15
+ ab0 ab1 ab2 ab3 ab4 ab5
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15
+ d1 d2 db vdd vss

* complement every control bit for the P halves
Xi_at0 at0 atb0 vdd vss ctlinv
Xi_at1 at1 atb1 vdd vss ctlinv
Xi_at2 at2 atb2 vdd vss ctlinv
Xi_at3 at3 atb3 vdd vss ctlinv
Xi_at4 at4 atb4 vdd vss ctlinv
Xi_at5 at5 atb5 vdd vss ctlinv
Xi_at6 at6 atb6 vdd vss ctlinv
Xi_at7 at7 atb7 vdd vss ctlinv
Xi_at8 at8 atb8 vdd vss ctlinv
Xi_at9 at9 atb9 vdd vss ctlinv
Xi_at10 at10 atb10 vdd vss ctlinv
Xi_at11 at11 atb11 vdd vss ctlinv
Xi_at12 at12 atb12 vdd vss ctlinv
Xi_at13 at13 atb13 vdd vss ctlinv
Xi_at14 at14 atb14 vdd vss ctlinv
Xi_at15 at15 atb15 vdd vss ctlinv
Xi_bt0 bt0 btb0 vdd vss ctlinv
Xi_bt1 bt1 btb1 vdd vss ctlinv
Xi_bt2 bt2 btb2 vdd vss ctlinv
Xi_bt3 bt3 btb3 vdd vss ctlinv
Xi_bt4 bt4 btb4 vdd vss ctlinv
Xi_bt5 bt5 btb5 vdd vss ctlinv
Xi_bt6 bt6 btb6 vdd vss ctlinv
Xi_bt7 bt7 btb7 vdd vss ctlinv
Xi_bt8 bt8 btb8 vdd vss ctlinv
Xi_bt9 bt9 btb9 vdd vss ctlinv
Xi_bt10 bt10 btb10 vdd vss ctlinv
Xi_bt11 bt11 btb11 vdd vss ctlinv
Xi_bt12 bt12 btb12 vdd vss ctlinv
Xi_bt13 bt13 btb13 vdd vss ctlinv
Xi_bt14 bt14 btb14 vdd vss ctlinv
Xi_bt15 bt15 btb15 vdd vss ctlinv
Xi_ab0 ab0 abb0 vdd vss ctlinv
Xi_ab1 ab1 abb1 vdd vss ctlinv
Xi_ab2 ab2 abb2 vdd vss ctlinv
Xi_ab3 ab3 abb3 vdd vss ctlinv
Xi_ab4 ab4 abb4 vdd vss ctlinv
Xi_ab5 ab5 abb5 vdd vss ctlinv

* DAC A, searched (binary order B8 B16 B4 B2 B1 B1d)
Xa_p top_ap vinp gate_ap drv_en drv_enb
+ atb0 atb1 atb2 atb3 atb4 atb5 atb6 atb7 atb8 atb9 atb10 atb11 atb12 atb13 atb14 atb15
+ abb4 abb5 abb3 abb2 abb1 abb0 vref vdd vss dachalf
Xa_n top_an vinn gate_an drv_en drv_enb
+ at0 at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15
+ ab4 ab5 ab3 ab2 ab1 ab0 vref vdd vss dachalf

* DAC B, binary capacitors tied: B8 low after sampling, B16 up, the rest low
Xb_p top_bp vinp gate_bp drv_en drv_enb
+ btb0 btb1 btb2 btb3 btb4 btb5 btb6 btb7 btb8 btb9 btb10 btb11 btb12 btb13 btb14 btb15
+ vdd vss vdd vdd vdd vdd vref vdd vss dachalf
Xb_n top_bn vinn gate_bn drv_en drv_enb
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15
+ vss vdd vss vss vss vss vref vdd vss dachalf

* sampling
Xboot_ap vinp gate_ap trk vdd vss bootsw
Xboot_an vinn gate_an trk vdd vss bootsw
Xboot_bp vinp gate_bp trk vdd vss bootsw
Xboot_bn vinn gate_bn trk vdd vss bootsw
Xsampctl samp vx top_ap top_an top_bp top_bn trk drv_en drv_enb vdd vss sampctl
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
