* stress case: a transistor whose source net was not written
.subckt bootsw g
XM1 0 g src 0 sg13_lv_nmos w=1u l=0.13u
.ends bootsw
Xb gate bootsw
.end
