* bpre binary preamplifier

.subckt bpre inp inn outp outn en ibias vdd vss

* enable inverter
XMe_p enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMe_n enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* bias mirror
* The ibias pin is a diode-connected PMOS; the bench sinks IBIAS from it into vss.
XMb ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1   ; unit of the 1:20 mirror, long for matching
XMt tail ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=20   ; twenty fingers of the unit, 10 uA

* tail switch
* The switch sits on the drain side, so the mirror gate stays biased and the tail starts within ns.
XMsw cs enb tail vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; wide, so it takes little of the tail's headroom

* input pair
* Each well is tied to the common source to lower |VT| at the 0.5 V input common mode.
XMi1 outn inp cs cs sg13_lv_pmos w=6u l=0.3u ng=2   ; 1.8 um2 for about 2.3 mV of offset sigma, which sets the converter offset
XMi2 outp inn cs cs sg13_lv_pmos w=6u l=0.3u ng=2   ; matched to XMi1

* rsil loads, straight segments in series
* Each load is a chain of segments, as drawn, so that the simulation sees the line's
* distributed capacitance. The load is kept near 75 kohm, because its time constant
* grows with its square and the first cut's 121 kohm left 1.5 % of the last input.
XRl1_1 outn outn_1 vss rsil w=0.5u l=141u   ; 40 x 141 um of 0.5 um poly, 77 kohm
XRl1_2 outn_1 outn_2 vss rsil w=0.5u l=141u
XRl1_3 outn_2 outn_3 vss rsil w=0.5u l=141u
XRl1_4 outn_3 outn_4 vss rsil w=0.5u l=141u
XRl1_5 outn_4 outn_5 vss rsil w=0.5u l=141u
XRl1_6 outn_5 outn_6 vss rsil w=0.5u l=141u
XRl1_7 outn_6 outn_7 vss rsil w=0.5u l=141u
XRl1_8 outn_7 outn_8 vss rsil w=0.5u l=141u
XRl1_9 outn_8 outn_9 vss rsil w=0.5u l=141u
XRl1_10 outn_9 outn_10 vss rsil w=0.5u l=141u
XRl1_11 outn_10 outn_11 vss rsil w=0.5u l=141u
XRl1_12 outn_11 outn_12 vss rsil w=0.5u l=141u
XRl1_13 outn_12 outn_13 vss rsil w=0.5u l=141u
XRl1_14 outn_13 outn_14 vss rsil w=0.5u l=141u
XRl1_15 outn_14 outn_15 vss rsil w=0.5u l=141u
XRl1_16 outn_15 outn_16 vss rsil w=0.5u l=141u
XRl1_17 outn_16 outn_17 vss rsil w=0.5u l=141u
XRl1_18 outn_17 outn_18 vss rsil w=0.5u l=141u
XRl1_19 outn_18 outn_19 vss rsil w=0.5u l=141u
XRl1_20 outn_19 outn_20 vss rsil w=0.5u l=141u
XRl1_21 outn_20 outn_21 vss rsil w=0.5u l=141u
XRl1_22 outn_21 outn_22 vss rsil w=0.5u l=141u
XRl1_23 outn_22 outn_23 vss rsil w=0.5u l=141u
XRl1_24 outn_23 outn_24 vss rsil w=0.5u l=141u
XRl1_25 outn_24 outn_25 vss rsil w=0.5u l=141u
XRl1_26 outn_25 outn_26 vss rsil w=0.5u l=141u
XRl1_27 outn_26 outn_27 vss rsil w=0.5u l=141u
XRl1_28 outn_27 outn_28 vss rsil w=0.5u l=141u
XRl1_29 outn_28 outn_29 vss rsil w=0.5u l=141u
XRl1_30 outn_29 outn_30 vss rsil w=0.5u l=141u
XRl1_31 outn_30 outn_31 vss rsil w=0.5u l=141u
XRl1_32 outn_31 outn_32 vss rsil w=0.5u l=141u
XRl1_33 outn_32 outn_33 vss rsil w=0.5u l=141u
XRl1_34 outn_33 outn_34 vss rsil w=0.5u l=141u
XRl1_35 outn_34 outn_35 vss rsil w=0.5u l=141u
XRl1_36 outn_35 outn_36 vss rsil w=0.5u l=141u
XRl1_37 outn_36 outn_37 vss rsil w=0.5u l=141u
XRl1_38 outn_37 outn_38 vss rsil w=0.5u l=141u
XRl1_39 outn_38 outn_39 vss rsil w=0.5u l=141u
XRl1_40 outn_39 vss vss rsil w=0.5u l=141u
XRl2_1 outp outp_1 vss rsil w=0.5u l=141u   ; 40 x 141 um of 0.5 um poly, 77 kohm
XRl2_2 outp_1 outp_2 vss rsil w=0.5u l=141u
XRl2_3 outp_2 outp_3 vss rsil w=0.5u l=141u
XRl2_4 outp_3 outp_4 vss rsil w=0.5u l=141u
XRl2_5 outp_4 outp_5 vss rsil w=0.5u l=141u
XRl2_6 outp_5 outp_6 vss rsil w=0.5u l=141u
XRl2_7 outp_6 outp_7 vss rsil w=0.5u l=141u
XRl2_8 outp_7 outp_8 vss rsil w=0.5u l=141u
XRl2_9 outp_8 outp_9 vss rsil w=0.5u l=141u
XRl2_10 outp_9 outp_10 vss rsil w=0.5u l=141u
XRl2_11 outp_10 outp_11 vss rsil w=0.5u l=141u
XRl2_12 outp_11 outp_12 vss rsil w=0.5u l=141u
XRl2_13 outp_12 outp_13 vss rsil w=0.5u l=141u
XRl2_14 outp_13 outp_14 vss rsil w=0.5u l=141u
XRl2_15 outp_14 outp_15 vss rsil w=0.5u l=141u
XRl2_16 outp_15 outp_16 vss rsil w=0.5u l=141u
XRl2_17 outp_16 outp_17 vss rsil w=0.5u l=141u
XRl2_18 outp_17 outp_18 vss rsil w=0.5u l=141u
XRl2_19 outp_18 outp_19 vss rsil w=0.5u l=141u
XRl2_20 outp_19 outp_20 vss rsil w=0.5u l=141u
XRl2_21 outp_20 outp_21 vss rsil w=0.5u l=141u
XRl2_22 outp_21 outp_22 vss rsil w=0.5u l=141u
XRl2_23 outp_22 outp_23 vss rsil w=0.5u l=141u
XRl2_24 outp_23 outp_24 vss rsil w=0.5u l=141u
XRl2_25 outp_24 outp_25 vss rsil w=0.5u l=141u
XRl2_26 outp_25 outp_26 vss rsil w=0.5u l=141u
XRl2_27 outp_26 outp_27 vss rsil w=0.5u l=141u
XRl2_28 outp_27 outp_28 vss rsil w=0.5u l=141u
XRl2_29 outp_28 outp_29 vss rsil w=0.5u l=141u
XRl2_30 outp_29 outp_30 vss rsil w=0.5u l=141u
XRl2_31 outp_30 outp_31 vss rsil w=0.5u l=141u
XRl2_32 outp_31 outp_32 vss rsil w=0.5u l=141u
XRl2_33 outp_32 outp_33 vss rsil w=0.5u l=141u
XRl2_34 outp_33 outp_34 vss rsil w=0.5u l=141u
XRl2_35 outp_34 outp_35 vss rsil w=0.5u l=141u
XRl2_36 outp_35 outp_36 vss rsil w=0.5u l=141u
XRl2_37 outp_36 outp_37 vss rsil w=0.5u l=141u
XRl2_38 outp_37 outp_38 vss rsil w=0.5u l=141u
XRl2_39 outp_38 outp_39 vss rsil w=0.5u l=141u
XRl2_40 outp_39 vss vss rsil w=0.5u l=141u

.ends bpre
