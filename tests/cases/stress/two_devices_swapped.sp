* stress case: two transistors, the first holding the higher voltage
.subckt bootsw a b
XMHIGH 0 0 b 0 sg13_lv_nmos w=1u l=0.13u
XMLOW a a 0 0 sg13_lv_nmos w=1u l=0.13u
.ends bootsw
Xb low high bootsw
.end
