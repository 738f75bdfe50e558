* stress case: one transistor with its gate on net gate
.subckt bootsw g
XM1 0 g 0 0 sg13_lv_nmos w=1u l=0.13u
.ends bootsw
Xb gate bootsw
.end
