* Sampling phase control
.subckt sampctl samp vx top_ap top_an top_bp top_bn trk drv_en drv_enb vdd vss

* open the top plates first, close them after the bus is up
XMA1 tsn samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; NAND2, minimum
XMA2 tsn trkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; NAND2, minimum
XMA3 tsn samp na vss sg13_lv_nmos w=0.3u l=0.13u        ; series pair, doubled
XMA4 na trkd vss vss sg13_lv_nmos w=0.3u l=0.13u        ; series pair, doubled
XMB1 tsl tsn vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; minimum
XMB2 tsl tsn vss vss sg13_lv_nmos w=0.15u l=0.13u       ; minimum
XMB3 tslb tsl vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; minimum
XMB4 tslb tsl vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
CWtsn tsn vss 0.5f                                      ; wire estimate
CWna na vss 0.5f                                        ; wire estimate
CWtsl tsl vss 0.5f                                      ; wire estimate
CWtslb tslb vss 0.5f                                    ; wire estimate

* boost the top-plate switch gate to vx + vdd
* At 1.08 V and -40 C a gate at vdd leaves the switches near threshold with their sources at vx.
XCT tboost tbase cap_cmim w=10u l=10u                   ; 152 fF, about ten times the gate load
XMTCH tboost ts vdd tboost sg13_lv_pmos w=0.3u l=0.13u  ; recharges while the switches are off
XMTBA tbase tslb vss vss sg13_lv_nmos w=0.3u l=0.13u    ; discharges the base plate
XMTGC ts vdd tcasc vss sg13_lv_nmos w=0.6u l=0.13u      ; cascode keeps the pulldown below vdd
XMTGD tcasc tslb tneg vss sg13_lv_nmos w=0.6u l=0.13u   ; opens the top plates fast, to the kicked rail
XMTSW ts tpass tboost tboost sg13_lv_pmos w=0.6u l=0.13u   ; boost plate onto the gate
XMTIN tbase ts vx vss sg13_lv_nmos w=0.3u l=0.13u       ; base plate follows vx
XMTPU tpass tsl vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; holds the pass gate high
XMTPD tpass tsl tbase vss sg13_lv_nmos w=0.3u l=0.13u   ; pulls the pass gate to the base plate
CWtboost tboost vss 1f                                  ; wire estimate
CWtbase tbase vss 1f                                    ; wire estimate
CWtcasc tcasc vss 0.5f                                  ; wire estimate
CWtpass tpass vss 0.5f                                  ; wire estimate
CWts ts vss 2f                                          ; wire estimate, runs to four halves

* pull the open gates below the top plates
* A top plate falls to -0.14 V in the first step, and a gate at vss then leaves its switch in weak
* inversion (8 nA at fast). Hold the pulldown's rail at vss until trk falls, then kick it down.
* The hold device's gate is driven from the rail, so it stays off while the rail is below ground.
XMHP hold trkn vdd vdd sg13_lv_pmos w=0.15u l=0.5u       ; long to cut its leakage into the rail
XMHN hold trkn tneg vss sg13_lv_nmos w=0.15u l=0.13u     ; low level follows the rail
XMTR tneg hold vss vss sg13_lv_nmos w=0.6u l=0.13u       ; in series with XMTGD, same width
XMKA kickb trk vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; minimum
XMKB kickb trk vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
XMKC kick kickb vdd vdd sg13_lv_pmos w=0.15u l=0.5u       ; two stages after trk, so the hold is off first, and a slow edge
XMKD kick kickb vss vss sg13_lv_nmos w=0.15u l=0.5u      ; slow edge, so the kick comes after the gate buses settle
XCK tneg kick cap_cmim w=5.2u l=5.2u                     ; 41 fF against the 260 fF below it, a 0.18 V kick at fast
XCR tneg vss cap_cmim w=12.4u l=12.4u                    ; 236 fF, so the boost switch's 3 nA leakage drifts the rail 7 mV a cycle
CWhold hold vss 0.5f                                     ; wire estimate
CWkickb kickb vss 0.5f                                   ; wire estimate
CWkick kick vss 0.5f                                     ; wire estimate
CWtneg tneg vss 0.5f                                     ; wire estimate

* connect the top plates to vx
* Each switch is a stack of two, because a top plate swings to -0.14 V in the first step and a
* single device then leaks about 40 nA into it at the fast corner (4 LSB of charge a conversion).
XMTAP top_ap ts mid_ap vss sg13_lv_nmos w=0.6u l=0.13u   ; stacked pair, under 10 fF on the top plate
XMTAP2 mid_ap ts vx vss sg13_lv_nmos w=0.6u l=0.13u  ; the stack cuts the leakage
CWmid_ap mid_ap vss 0.5f                                ; wire estimate
XMTAN top_an ts mid_an vss sg13_lv_nmos w=0.6u l=0.13u   ; stacked pair, under 10 fF on the top plate
XMTAN2 mid_an ts vx vss sg13_lv_nmos w=0.6u l=0.13u  ; the stack cuts the leakage
CWmid_an mid_an vss 0.5f                                ; wire estimate
XMTBP top_bp ts mid_bp vss sg13_lv_nmos w=0.6u l=0.13u   ; stacked pair, under 10 fF on the top plate
XMTBP2 mid_bp ts vx vss sg13_lv_nmos w=0.6u l=0.13u  ; the stack cuts the leakage
CWmid_bp mid_bp vss 0.5f                                ; wire estimate
XMTBN top_bn ts mid_bn vss sg13_lv_nmos w=0.6u l=0.13u   ; stacked pair, under 10 fF on the top plate
XMTBN2 mid_bn ts vx vss sg13_lv_nmos w=0.6u l=0.13u  ; the stack cuts the leakage
CWmid_bn mid_bn vss 0.5f                                ; wire estimate

* delay the top-plate switch opening
* Long channels keep the falling delay above 2 ns at the fast corner.
XMC1 tsd1 tsl vdd vdd sg13_lv_pmos w=0.15u l=3u          ; slow rise sets the delay
XMC2 tsd1 tsl vss vss sg13_lv_nmos w=0.15u l=0.13u       ; minimum
XMC3 tsd tsd1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; minimum
XMC4 tsd tsd1 vss vss sg13_lv_nmos w=0.15u l=3u         ; slow fall sets the delay
CWtsd1 tsd1 vss 0.5f                                    ; wire estimate
CWtsd tsd vss 0.5f                                      ; wire estimate

* form trk, OAI21 of (samp or tsd) and disd
XMD1 trkn samp ne vss sg13_lv_nmos w=0.3u l=0.13u       ; parallel pair over the series device
XMD2 trkn tsd ne vss sg13_lv_nmos w=0.3u l=0.13u        ; parallel pair over the series device
XMD3 ne disd vss vss sg13_lv_nmos w=0.3u l=0.13u        ; series device
XMD4 trkn samp pe vdd sg13_lv_pmos w=0.6u l=0.13u       ; series pair, doubled
XMD5 pe tsd vdd vdd sg13_lv_pmos w=0.6u l=0.13u         ; series pair, doubled
XMD6 trkn disd vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; single device
XME1 trk trkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; four boost networks
XME2 trk trkn vss vss sg13_lv_nmos w=0.3u l=0.13u       ; four boost networks
CWtrkn trkn vss 0.5f                                    ; wire estimate
CWne ne vss 0.5f                                        ; wire estimate
CWpe pe vss 0.5f                                        ; wire estimate

* delay the driver enable until the bus is low
XMF1 trkd1 trk vdd vdd sg13_lv_pmos w=0.15u l=1u        ; slow rise sets the delay
XMF2 trkd1 trk vss vss sg13_lv_nmos w=0.15u l=0.5u      ; holds the top off until the bus is up
XMF3 trkd trkd1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; minimum
XMF4 trkd trkd1 vss vss sg13_lv_nmos w=0.15u l=1u       ; slow fall sets the delay
CWtrkd1 trkd1 vss 0.5f                                  ; wire estimate
CWtrkd trkd vss 0.5f                                    ; wire estimate

* enable the drivers, NOR of samp and trkd
XMG1 nen samp ng vdd sg13_lv_pmos w=0.6u l=0.13u        ; series pair, doubled
XMG2 ng trkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; series pair, doubled
XMG3 nen samp vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
XMG4 nen trkd vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
XMH1 enb_pre nen vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; fans up to the output stage
XMH2 enb_pre nen vss vss sg13_lv_nmos w=0.3u l=0.13u    ; fans up to the output stage
XMH3 drv_en enb_pre vdd vdd sg13_lv_pmos w=2u l=0.13u   ; 68 enable gates and their wire
XMH4 drv_en enb_pre vss vss sg13_lv_nmos w=1u l=0.13u   ; 68 enable gates and their wire
XMH5 drv_enb drv_en vdd vdd sg13_lv_pmos w=2u l=0.13u   ; 68 enable gates and their wire
XMH6 drv_enb drv_en vss vss sg13_lv_nmos w=1u l=0.13u   ; 68 enable gates and their wire
CWnen nen vss 0.5f                                      ; wire estimate
CWng ng vss 0.5f                                        ; wire estimate
CWenbp enb_pre vss 0.5f                                 ; wire estimate

* confirm the drivers are off before tracking
XMK1 dis1 drv_enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum
XMK2 dis1 drv_enb vss vss sg13_lv_nmos w=0.15u l=0.5u   ; slow fall covers the wire to the far drivers
XMK3 disd dis1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u       ; slow rise covers the wire to the far drivers
XMK4 disd dis1 vss vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum
CWdis1 dis1 vss 0.5f                                    ; wire estimate
CWdisd disd vss 0.5f                                    ; wire estimate
.ends sampctl
