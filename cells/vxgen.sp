* Top-plate bias halver
.subckt vxgen vref vx clk vdd vss

* split the clock into non-overlapping phases
XMI1 clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; minimum
XMI2 clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
XMA1 p1 clkb pa vdd sg13_lv_pmos w=0.3u l=0.13u         ; NOR2, minimum
XMA2 pa p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u          ; NOR2, minimum
XMA3 p1 clkb vss vss sg13_lv_nmos w=0.15u l=0.13u       ; minimum
XMA4 p1 p2 vss vss sg13_lv_nmos w=0.15u l=0.13u         ; minimum
XMB1 p1b p1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         ; minimum
XMB2 p1b p1 vss vss sg13_lv_nmos w=0.15u l=0.13u        ; minimum
XMB3 p1d p1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; minimum
XMB4 p1d p1b vss vss sg13_lv_nmos w=0.15u l=0.13u       ; minimum
XMC1 p2 clk pc vdd sg13_lv_pmos w=0.3u l=0.13u          ; NOR2, minimum
XMC2 pc p1d vdd vdd sg13_lv_pmos w=0.3u l=0.13u         ; NOR2, minimum
XMC3 p2 clk vss vss sg13_lv_nmos w=0.15u l=0.13u        ; minimum
XMC4 p2 p1d vss vss sg13_lv_nmos w=0.15u l=0.13u        ; minimum
CWclkb clkb vss 0.5f                                    ; wire estimate
CWpa pa vss 0.3f                                        ; wire estimate
CWpc pc vss 0.3f                                        ; wire estimate
CWp1 p1 vss 1f                                          ; wire estimate
CWp1b p1b vss 1f                                        ; wire estimate
CWp1d p1d vss 0.5f                                      ; wire estimate
CWp2 p2 vss 1f                                          ; wire estimate

* halve vref, in series across vref on p1 and in parallel on vx on p2
* Series charging then parallel sharing makes the result insensitive to their first-order mismatch.
XC1 ca cb cap_cmim w=16u l=16u                          ; 387 fF, reaches 10 mV in ten cycles
XC2 cc vss cap_cmim w=16u l=16u                         ; equal to XC1
XMS1 ca p1b vref vdd sg13_lv_pmos w=0.3u l=0.13u        ; passes vref, settles in a quarter period
XMS2 cb p1 cc vss sg13_lv_nmos w=0.3u l=0.13u           ; joins the pair near vx
XMS4 ca p2 vx vss sg13_lv_nmos w=0.3u l=0.13u           ; near vx, settles in a quarter period
XMS5 cb p2 vss vss sg13_lv_nmos w=0.3u l=0.13u          ; grounds the lower plate
XMS6 cc p2 vx vss sg13_lv_nmos w=0.3u l=0.13u           ; near vx, settles in a quarter period
CWca ca vss 1f                                          ; wire estimate
CWcb cb vss 1f                                          ; wire estimate
CWcc cc vss 1f                                          ; wire estimate

* hold vx between refreshes
XCR vx vss cap_cmim w=28u l=28u                         ; 1.18 pF, so ten cycles reach 10 mV
.ends vxgen
