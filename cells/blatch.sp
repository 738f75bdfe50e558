* blatch binary latch

.subckt blatch inp inn clk outp outn vdd vss

* clock inverter
XMci_p ckb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; small, drives tail and reset gates only
XMci_n ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail and input pair
XMtail tail ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; sets integration current, short for speed
XMin1 sn inp tail vdd sg13_lv_pmos w=1u l=0.2u ng=1   ; offset is divided by the preamplifier gain
XMin2 sp inn tail vdd sg13_lv_pmos w=1u l=0.2u ng=1   ; matched to XMin1

* regenerative latch
XMlp1 on op sn vdd sg13_lv_pmos w=0.6u l=0.2u ng=1   ; cascode of the pair, sized for matching
XMlp2 op on sp vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
XMln1 on op vss vss sg13_lv_nmos w=0.6u l=0.2u ng=1   ; NMOS pair carries the worst A_VT, kept above minimum
XMln2 op on vss vss sg13_lv_nmos w=0.6u l=0.2u ng=1

* integration capacitors
XCsn sn vss cap_cmim w=1.6u l=1.6u   ; 4.1 fF, keeps the pair saturated longer for noise
XCsp sp vss cap_cmim w=1.6u l=1.6u   ; matched to XCsn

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

.ends blatch
