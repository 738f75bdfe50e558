* Control bit inverter
.subckt ctlinv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum, drives four driver gates
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; twice NMOS width for even edges
CW y vss 1f                                   ; wire estimate to the two halves
.ends ctlinv
