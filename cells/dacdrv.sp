* Tri-state bottom-plate driver
.subckt dacdrv ctl en enb bottom vref vdd vss

* pull up to vref
XMP1 pup ctl vref vdd sg13_lv_pmos w=0.6u l=0.13u      ; settles 234 fF in the slow corner
XMP2 bottom enb pup vdd sg13_lv_pmos w=0.6u l=0.13u    ; series enable, same width
CWpup pup vss 0.5f                                     ; wire estimate

* pull down to vss
XMN2 bottom en ndn vss sg13_lv_nmos w=0.3u l=0.13u     ; series enable, same width
XMN1 ndn ctl vss vss sg13_lv_nmos w=0.3u l=0.13u       ; half the pull-up width for equal settling
CWndn ndn vss 0.5f                                     ; wire estimate
.ends dacdrv
