* stress case: a block inside a parent, with an internal net and a device outside the block
.subckt driver ctl out
XMP out ctl mid 0 sg13_lv_pmos w=1u l=0.13u
.ends driver
.subckt dachalf top ctl
Xd ctl top driver
XC top 0 cap_cmim w=2u l=2u
.ends dachalf
.subckt core ctl
Xhalf top ctl dachalf
XMOUT top top top 0 sg13_lv_nmos w=1u l=0.13u
.ends core
Xcore ctl core
.end
