* Sampling phase control
.subckt sampctl samp clk vx top_ap top_an top_bp top_bn trk drv_en drv_enb vlow vdd vss

* make the control rail from vdd
* The driver controls, the rail-side devices, the sampling logic and bootsw need a high level
* near 1 V, below vdd at fast, and vref must carry no logic. A long PMOS feeds vlow and two
* stacked diodes clamp it, so it sits near vdd at slow and two thresholds above vss at typical
* and fast. The clamp burns about 1 uA.
XMLS vlow vss vdd vdd sg13_lv_pmos w=0.15u l=1.5u      ; feeds the clamp, sets its current
XMLA vlow vlow lmid vss sg13_lv_nmos w=0.15u l=0.13u   ; upper diode of the clamp
XMLB lmid lmid vss vss sg13_lv_nmos w=0.15u l=0.13u    ; lower diode of the clamp
XCL vlow vss cap_cmim w=36u l=36u                      ; 1.9 pF holds vlow through the enable edges
CWlmid lmid vss 0.5f                                   ; wire estimate

* filter the logic's rail from vlow
* The driver enables and the control inverters pull vlow down by up to 70 mV within 2 ns. A low
* node that drives a gate on that rail then dips below vss for longer than 1 ns, and with samp or
* clk at 1.32 V on the device before it that is more than 1.32 V. The logic therefore runs from
* vlogic, which follows vlow through a long PMOS with a time constant near 100 ns.
XMLF vlogic vss vlow vdd sg13_lv_pmos w=0.15u l=1u     ; about 200 kohm at slow
XCLF vlogic vss cap_cmim w=20u l=20u                   ; 600 fF, logic edges move it a few millivolts

* close the top plates on samp
XMA1 tsn samp vlogic vdd sg13_lv_pmos w=0.3u l=0.13u    ; minimum
XMA2 tsn samp vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
XMB1 tsl tsn vlogic vdd sg13_lv_pmos w=0.3u l=0.13u     ; minimum
XMB2 tsl tsn vss vss sg13_lv_nmos w=0.15u l=0.13u       ; minimum
XMB3 tslb tsl vlogic vdd sg13_lv_pmos w=0.3u l=0.13u    ; high level below vdd, to face the rail
XMB4 tslb tsl vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
CWtsn tsn vss 0.5f                                      ; wire estimate
CWtsl tsl vss 0.5f                                      ; wire estimate
CWtslb tslb vss 0.5f                                    ; wire estimate

* boost the top-plate switch gate to about vx + 0.88 vlow
* At 1.08 V and -40 C a gate at vdd leaves the switches near threshold with their sources at vx.
* The boost charges to vlow rather than vdd, so a top plate kicked 0.45 V below vx as tracking
* starts leaves its switch above 1.32 V for under a nanosecond at every corner. Every device
* that meets the kicked rail also takes its high level from vlow, because vdd across the rail put
* 1.50 V on them at fast.
XCT tboost tbase cap_cmim w=11.2u l=11.2u               ; 188 fF, seven times the gate load
XMTCH tboost ts vlow tboost sg13_lv_pmos w=0.3u l=0.13u ; recharges while the switches are off
XMTBA tbase tslb vss vss sg13_lv_nmos w=0.3u l=0.13u    ; discharges the base plate
XMTGC ts vlow tcasc vss sg13_lv_nmos w=0.6u l=0.13u     ; cascode keeps the pulldown below vlow
XMTGD tcasc tslb tneg vss sg13_lv_nmos w=0.6u l=0.13u   ; opens the top plates fast, to the kicked rail
XMTSW ts tpass tboost tboost sg13_lv_pmos w=0.6u l=0.13u   ; boost plate onto the gate
XMTIN tbase ts vx vss sg13_lv_nmos w=0.3u l=0.13u       ; base plate follows vx
XMTPU tpass tsl vlow vdd sg13_lv_pmos w=0.15u l=0.13u   ; holds the pass gate at the boost plate
XMTPD tpass tsl tbase vss sg13_lv_nmos w=0.3u l=0.13u   ; pulls the pass gate to the base plate
CWtboost tboost vss 1f                                  ; wire estimate
CWtbase tbase vss 1f                                    ; wire estimate
CWtcasc tcasc vss 0.5f                                  ; wire estimate
CWtpass tpass vss 0.5f                                  ; wire estimate
CWts ts vss 2f                                          ; wire estimate, runs to four halves

* connect the top plates to vx
* Each switch is a stack of two, because a top plate swings to -0.14 V in the first step and a
* single device then leaks about 40 nA into it at the fast corner (4 LSB of charge a conversion).
* The stacks are 1.2 um wide, because at 0.6 um the stress testbench stopped on 'timestep too
* small' where tracking starts at the fast corner.
XMTAP top_ap ts mid_ap vss sg13_lv_nmos w=1.2u l=0.13u  ; stacked pair, under 10 fF on the top plate
XMTAP2 mid_ap ts vx vss sg13_lv_nmos w=1.2u l=0.13u     ; the stack cuts the leakage
CWmid_ap mid_ap vss 0.5f                                ; wire estimate
XMTAN top_an ts mid_an vss sg13_lv_nmos w=1.2u l=0.13u  ; stacked pair, under 10 fF on the top plate
XMTAN2 mid_an ts vx vss sg13_lv_nmos w=1.2u l=0.13u     ; the stack cuts the leakage
CWmid_an mid_an vss 0.5f                                ; wire estimate
XMTBP top_bp ts mid_bp vss sg13_lv_nmos w=1.2u l=0.13u  ; stacked pair, under 10 fF on the top plate
XMTBP2 mid_bp ts vx vss sg13_lv_nmos w=1.2u l=0.13u     ; the stack cuts the leakage
CWmid_bp mid_bp vss 0.5f                                ; wire estimate
XMTBN top_bn ts mid_bn vss sg13_lv_nmos w=1.2u l=0.13u  ; stacked pair, under 10 fF on the top plate
XMTBN2 mid_bn ts vx vss sg13_lv_nmos w=1.2u l=0.13u     ; the stack cuts the leakage
CWmid_bn mid_bn vss 0.5f                                ; wire estimate

* delay the top-plate switch opening
* Capacitors set the delay, because 3 um gates coupled the edge of tsl 0.4 V past the rails.
XMC1 tsd1 tsl vlow vdd sg13_lv_pmos w=0.15u l=0.5u      ; slow rise into XCC1
XMC2 tsd1 tsl vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
XCC1 tsd1 vss cap_cmim w=5u l=5u                        ; 38 fF
XMC3 tsd tsd1 vlow vdd sg13_lv_pmos w=0.3u l=0.13u      ; minimum
XMC4 tsd tsd1 vss vss sg13_lv_nmos w=0.15u l=0.5u       ; slow fall out of XCC4
XCC4 tsd vss cap_cmim w=5u l=5u                         ; 38 fF

* pull the open gates below the top plates
* A top plate falls to -0.14 V in the first step, and a gate at vss then leaves its switch in weak
* inversion (8 nA at fast). Hold the pulldown's rail at vss until tsd falls, then kick it down.
* The hold device's gate is driven from the rail, so it stays off while the rail is below ground.
XMKA kickb tsd vlogic vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum
XMKB kickb tsd vss vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum
XMHP hold kickb vlow vdd sg13_lv_pmos w=0.15u l=0.5u    ; long to cut its leakage into the rail
XMHN hold kickb tneg vss sg13_lv_nmos w=0.15u l=0.13u   ; low level follows the rail
XMTR tneg hold vss vss sg13_lv_nmos w=0.6u l=0.13u      ; in series with XMTGD, same width
XMKC kick kickb vlow vdd sg13_lv_pmos w=0.15u l=0.5u    ; slow edge, so the hold is off first
XMKD kick kickb vss vss sg13_lv_nmos w=0.15u l=0.5u     ; slow edge, so the kick comes after the gate buses settle
XCK tneg kick cap_cmim w=6u l=6u                        ; 54 fF against the 300 fF below it, a 0.18 V kick from vlow
XCR tneg vss cap_cmim w=12.4u l=12.4u                   ; 236 fF, so the boost switch's 3 nA leakage drifts the rail 7 mV a cycle
CWkickb kickb vss 0.5f                                  ; wire estimate
CWhold hold vss 0.5f                                    ; wire estimate
CWkick kick vss 0.5f                                    ; wire estimate
CWtneg tneg vss 0.5f                                    ; wire estimate

* latch the tracking request at the rising clock edge, clear it with samp
* The drivers set the bottom plates to the start pattern in the first half of the sampling
* cycle, while the tops are held at vx, so the input switches only close at the clock's rise.
* In each series pair the input that switches first sits at the rail, so the inner node is left
* between the rails when both devices are off instead of pumped past one.
XMQ1 reqn clk nq vss sg13_lv_nmos w=0.3u l=0.13u        ; set by the clock
XMQ2 reqn req nq vss sg13_lv_nmos w=0.3u l=0.13u        ; holds through the clock's fall
XMQ3 nq samp vss vss sg13_lv_nmos w=0.3u l=0.13u        ; series device, clears first
XMQ4 reqn samp vlogic vdd sg13_lv_pmos w=0.3u l=0.13u   ; clears on samp
XMQ5 reqn req pq vdd sg13_lv_pmos w=0.6u l=0.13u        ; series pair, doubled
XMQ6 pq clk vlogic vdd sg13_lv_pmos w=0.6u l=0.13u      ; series pair, doubled
XMQ7 req reqn vlogic vdd sg13_lv_pmos w=0.3u l=0.13u    ; minimum
XMQ8 req reqn vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
CWnq nq vss 0.5f                                        ; wire estimate
CWpq pq vss 0.5f                                        ; wire estimate
CWreqn reqn vss 0.5f                                    ; wire estimate
CWreq req vss 0.5f                                      ; wire estimate

* form trk, NAND of tsd and disd
XMD1 trkn disd ne vss sg13_lv_nmos w=0.3u l=0.13u       ; series pair, doubled
XMD2 ne tsd vss vss sg13_lv_nmos w=0.3u l=0.13u         ; series pair, doubled, falls first
XMD3 trkn tsd vlogic vdd sg13_lv_pmos w=0.3u l=0.13u    ; minimum
XMD4 trkn disd vlogic vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum
XME1 trk trkn vlow vdd sg13_lv_pmos w=0.6u l=0.13u      ; four boost networks
XME2 trk trkn vss vss sg13_lv_nmos w=0.3u l=0.13u       ; four boost networks
CWne ne vss 0.5f                                        ; wire estimate
CWtrkn trkn vss 0.5f                                    ; wire estimate

* delay the driver enable until the bus is low
XMF1 trkd1 trk vlogic vdd sg13_lv_pmos w=0.15u l=1u     ; slow rise sets the delay
XMF2 trkd1 trk vss vss sg13_lv_nmos w=0.15u l=0.5u       ; minimum width
XMF3 trkd trkd1 vlogic vdd sg13_lv_pmos w=0.3u l=0.13u  ; minimum
XMF4 trkd trkd1 vss vss sg13_lv_nmos w=0.15u l=1u       ; slow fall sets the delay
CWtrkd1 trkd1 vss 0.5f                                  ; wire estimate
CWtrkd trkd vss 0.5f                                    ; wire estimate

* enable the drivers, NOR of req and trkd, output at vlow
XMG1 nen trkd ng vdd sg13_lv_pmos w=0.6u l=0.13u        ; series pair, doubled
XMG2 ng req vlogic vdd sg13_lv_pmos w=0.6u l=0.13u      ; series pair, doubled, rises first
XMG3 nen req vss vss sg13_lv_nmos w=0.15u l=0.13u       ; minimum
XMG4 nen trkd vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
CWng ng vss 0.5f                                        ; wire estimate
XMH1 enb_pre nen vlogic vdd sg13_lv_pmos w=0.6u l=0.13u ; fans up to the output stage
XMH2 enb_pre nen vss vss sg13_lv_nmos w=0.3u l=0.13u    ; fans up to the output stage
XMH3 drv_en enb_pre vlow vdd sg13_lv_pmos w=2u l=0.13u  ; 68 enable gates and their wire
XMH4 drv_en enb_pre vss vss sg13_lv_nmos w=1u l=0.13u   ; 68 enable gates and their wire
XMH5 drv_enb drv_en vlow vdd sg13_lv_pmos w=2u l=0.13u  ; 68 enable gates and their wire
XMH6 drv_enb drv_en vss vss sg13_lv_nmos w=1u l=0.13u   ; 68 enable gates and their wire
CWnen nen vss 0.5f                                      ; wire estimate
CWenbp enb_pre vss 0.5f                                 ; wire estimate

* confirm the drivers are off before tracking
XMK1 dis1 drv_enb vlogic vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XMK2 dis1 drv_enb vss vss sg13_lv_nmos w=0.15u l=0.5u   ; slow fall covers the wire to the far drivers
XMK3 disd dis1 vlogic vdd sg13_lv_pmos w=0.3u l=0.5u    ; slow rise covers the wire to the far drivers
XMK4 disd dis1 vss vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum
CWdis1 dis1 vss 0.5f                                    ; wire estimate
CWdisd disd vss 0.5f                                    ; wire estimate
.ends sampctl
