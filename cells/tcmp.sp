* tcmp ternary comparator

.subckt tcmp inp inn clk outp outn vdd vss

* clock inverter
XMci_p ckb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; small, drives tail and reset gates only
XMci_n ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail and input pair
XMtail tail ckb vdd vdd sg13_lv_pmos w=0.3u l=0.8u ng=1   ; weak tail, long enough to restore the integration time lost with Con and Cop
XMin1 sn inp tail vdd sg13_lv_pmos w=1.5u l=0.4u ng=1   ; area for offset, gate cap under the 8 fF top-plate budget
XMin2 sp inn tail vdd sg13_lv_pmos w=1.5u l=0.4u ng=1   ; matched to XMin1

* regenerative latch
XMlp1 on op sn vdd sg13_lv_pmos w=0.6u l=0.2u ng=1   ; cascode of the pair, sized for matching
XMlp2 op on sp vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
XMln1 on op vss vss sg13_lv_nmos w=1u l=0.3u ng=1   ; NMOS pair carries the worst A_VT, kept above minimum
XMln2 op on vss vss sg13_lv_nmos w=1u l=0.3u ng=1

* integration capacitors
* The noise of the integrating pair goes as kT over the charge it moves, so these set it.
XCsn sn vss cap_cmim w=2.8u l=2.8u   ; 12.2 fF, brings the .noise estimate under 0.6 mV at fast
XCsp sp vss cap_cmim w=2.8u l=2.8u   ; matched to XCsn
* On and op carry no capacitor, because the winner swings to vdd every decision and 12 fF
* there cost about 30 fJ at ff, 1.32 V, 85 C. The longer tail restores the integration time.

* reset switches
XMrs1 sn ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum, precharge has 250 ns
XMrs2 sp ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMro1 on ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMro2 op ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* SR latch of two NOR gates
XMsp1 outp_a on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; series PMOS of the NOR, doubled width
XMsp2 outp outn outp_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsn1 outp on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn2 outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsq1 outn_a op vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsq2 outn outp outn_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsr1 outn op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsr2 outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends tcmp
