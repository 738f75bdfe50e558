* Bootstrapped gate bus
.subckt bootsw in gate trk vlow vdd vss

* invert the track phase at the control rail's level
* trkb reaches the bus pulldown, whose source dips a few millivolts below vss as the bottom
* plates switch, so its high level is vlow rather than vdd.
XMTP trkb trk vlow vdd sg13_lv_pmos w=0.3u l=0.13u  ; small, drives two gates
XMTN trkb trk vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum
CWtrkb trkb vss 1f                                   ; wire estimate

* store the boost
XCB boost base cap_cmim w=24u l=24u                  ; 868 fF, bus reaches 0.96 of vdd over its load (bootsw_ron, slow)

* recharge to vlow in hold
* The boost plate and the pass gate sit at vlow in hold, so nothing above vlow faces the bus
* while the drivers pull it a few millivolts below vss.
XMCH boost gate vlow boost sg13_lv_pmos w=0.6u l=0.13u  ; off while the bus is boosted, well on the boost plate
XMBA base trkb vss vss sg13_lv_nmos w=0.6u l=0.13u      ; discharges the base plate
CWboost boost vss 1f                                    ; wire estimate
CWbase base vss 1f                                      ; wire estimate

* pull the bus down through a cascode
* The cascode's gate at vlow keeps the pulldown's drain below vlow while the bus sits at
* in + vlow. Its source is held at vlow in track, because left to rise through the cascode
* alone it stayed a threshold lower and put the input plus that threshold across the cascode.
XMGC gate vlow casc vss sg13_lv_nmos w=1u l=0.13u     ; sets the bus fall time into the switch gates
XMGD casc trkb vss vss sg13_lv_nmos w=1u l=0.13u      ; same width as the cascode
XMGP casc trkb vlow vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum, holds the cascode's source at vlow
CWcasc casc vss 0.5f                                  ; wire estimate

* connect the boost plate in track
* trk's high level is vlow, so XMPD turns off once the base plate passes vlow less a threshold.
* The pass gate then rises with the bus through XMSW's gate capacitance, which keeps XMSW on.
XMSW gate pass boost boost sg13_lv_pmos w=1.5u l=0.13u  ; boost plate onto the bus
XMIN base gate in vss sg13_lv_nmos w=1u l=0.13u         ; base plate follows the input
XMPU pass trk vlow vdd sg13_lv_pmos w=0.15u l=0.13u     ; holds the pass gate at vlow in hold
XMPD pass trk base vss sg13_lv_nmos w=0.3u l=0.13u      ; pulls the pass gate to the base plate
CWpass pass vss 0.5f                                    ; wire estimate
.ends bootsw
