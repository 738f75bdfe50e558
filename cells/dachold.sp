* Held bottom-plate driver
.subckt dachold ctl bottom vref vdd vss
XMP bottom ctl vref vdd sg13_lv_pmos w=0.3u l=0.13u    ; 35 fF at most, settles long before sampling ends
XMN bottom ctl vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum
.ends dachold
