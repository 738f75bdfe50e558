* bpre binary preamplifier

.subckt bpre inp inn outp outn en ibias vdd vss

* enable inverter
XMe_p enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMe_n enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Cw_enb enb vss 1f   ; wire estimate

* bias mirror
* The ibias pin is a diode-connected PMOS; the bench sinks IBIAS from it into vss.
XMb ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1   ; unit of the 1:10 mirror, long for matching
XMt tail ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=10   ; ten fingers of the unit, 4.65 to 5.08 uA at 85 C in bcmp_noise
Cw_ibias ibias vss 2f   ; wire estimate
Cw_tail tail vss 1f   ; wire estimate

* tail switch
* The switch sits on the drain side, so the mirror gate stays biased and the tail starts within ns.
XMsw cs enb tail vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; wide, so it takes little of the tail's headroom
Cw_cs cs vss 1f   ; wire estimate

* input pair
* Each well is tied to the common source to lower |VT| at the 0.5 V input common mode.
XMi1 outn inp cs cs sg13_lv_pmos w=3u l=0.3u ng=1   ; 0.9 um2 for about 3.3 mV of offset sigma, which sets the converter offset
XMi2 outp inn cs cs sg13_lv_pmos w=3u l=0.3u ng=1   ; matched to XMi1

* rsil loads, folded
XRl1 outn vss vss rsil w=0.5u l=110u b=79   ; gain 4.34 to 5.36 over the corners at 85 C in bcmp_noise
XRl2 outp vss vss rsil w=0.5u l=110u b=79
Cw_outn outn vss 2f   ; wire estimate
Cw_outp outp vss 2f   ; wire estimate

.ends bpre
