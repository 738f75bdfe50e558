* ideal converter core for samp_offset
* Each top plate sits on vx through an ideal switch while samp is high. Ten nanoseconds after
* stub_fall, stub_step_a lands on DAC A's N top plate and stub_step_b on DAC B's P top plate.
* DAC B's P top plate leaks stub_leak_b a cycle from stub_leak_start on.

.subckt stub_half top trk vref vdd vss positive=1 drive=1
Bt1_0 t1_0 vss V = (v(trk) > 0.6 || drive < 0.5) ? 0.5 : (positive > 0 ? v(vref) : 0)
.ends stub_half

.subckt whirladc_core vinp vinn vref ibias clk samp en_t en_b en_p
+ at0 at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15
+ ab0 ab1 ab2 ab3 ab4 ab5
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15
+ d1 d2 db vdd vss

* vx and the delayed track signal
Vvx vx vss 0.5
Vsplit vx vx_an {stub_split}
Rdelay samp sampd 1k
Cdelay sampd vss 3p
Btrk trk vss V = (v(sampd) > 0.6 || stub_track_stuck > 0.5) ? 1.2 : 0

* top plates on vx while samp is high
.model stub_switch sw vt=0.6 vh=0.01 ron=1 roff=1e15
Sap top_ap vx samp vss stub_switch
San top_an vx_an samp vss stub_switch
Sbp top_bp vx samp vss stub_switch
Sbn top_bn vx samp vss stub_switch
Cap top_ap vss 1p
Can top_an vss 1p
Cbp top_bp vss 1p
Cbn top_bn vss 1p

* known charge after the top plates open
Istep_a vss top_an pwl(0 0 {stub_fall + 10n} 0 {stub_fall + 10.5n} {2 * stub_step_a * 1e-12 / 1n}
+ {stub_fall + 11n} 0)
Istep_b vss top_bp pwl(0 0 {stub_fall + 10n} 0 {stub_fall + 10.5n} {2 * stub_step_b * 1e-12 / 1n}
+ {stub_fall + 11n} 0)
Ileak_b vss top_bp pwl(0 0 {stub_leak_start} 0 {stub_leak_start + 0.1n} {stub_leak_b * 1e-12 / 500n})

* driven bottom plates
Xa_p top_ap trk vref vdd vss stub_half positive=1 drive={stub_drive}
Xa_n top_an trk vref vdd vss stub_half positive=0 drive={stub_drive}
Xb_p top_bp trk vref vdd vss stub_half positive=1 drive={stub_drive}
Xb_n top_bn trk vref vdd vss stub_half positive=0 drive={stub_drive}
.ends whirladc_core
