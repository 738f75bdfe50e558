# Kicked gate rail of the top-plate switches

The open top-plate switches take their gate from a rail, tneg, that sits near -0.2 V while they are open (see the note Top-plate switch leakage at the fast corner). XMTR holds the rail at vss while the switches are closed and while their gate discharges. Once trk falls, two inverters later, XCK (15 fF) pulls the rail down against XCR (59 fF) and the gate load. XMTR's gate (hold) comes from an inverter whose low side is the rail itself, so XMTR stays at zero gate-source voltage while the rail is negative.

## Failure

Two earlier forms of the rail failed in sampctl_leak at fast.

1. With XMTR's gate tied to the switch gate ts and a 2.4 fF kick, the open gates averaged +26 mV instead of going below ground.
2. With the hold inverter in place but a 4 fF kick and no reservoir, the kick reached -0.19 V, and the gates then drifted back to -0.06 V within 500 ns.

## Cause

1. The gate charge of the eight switches (about 30 fC) went into the rail through XMTGD. XMTR, whose gate fell with ts, could not sink it once ts neared its threshold. The rail rose to 0.57 V and was still at 0.13 V when the kick came, so the kick only brought it back to ground.
2. Off-state leakage from vdd into a rail at -0.18 V, from a DC probe at fast: 3.3 nA through the boost switch XMTSW (0.6 um PMOS from the boost plate at vdd), 1.4 nA through a 1 um XMTR and 0.12 nA through the hold inverter. On about 22 fF that is 0.2 V per microsecond.

## Fix

XMTR's gate follows the rail when it is low, so a strong, short XMTR (0.6 um, the width of XMTGD) sinks the gate charge to vss before the kick and then turns off. The 59 fF reservoir and the 15 fF kick give a 0.2 V kick at fast whose drift over the first cycle is about 30 mV (-0.19 V to -0.16 V in sampctl_leak at fast). The kick costs about 26 fJ a conversion.

## Rail in reset

With the 59 fF reservoir, vxgen_settle at fast read VX 10.2 mV below VREF/2 ten cycles after power-up, against 10 mV. In reset samp stays low, so XMTR never holds the rail and no kick comes. The boost switch's leakage then floated the rail, and with it the open gates, to +0.105 V, and the four switches charged their top plates from VX. The reservoir is now 236 fF with a 41 fF kick, so the rail drifts about 7 mV a cycle and the kick stays near -0.18 V. vxgen_settle then read 5.3 mV at fast, 2.2 mV at slow and 1.1 mV at typical, and sampctl_leak read 0.031 LSB at fast with the open gates at -174 mV.

## Slow kick edge

The staircase at slow, mismatch sample 2, stopped on 'timestep too small' 3.9 ns after samp fell, where trk falls, the four gate buses discharge and the rail is kicked, all in the same few hundred picoseconds. The kick inverter now has 0.5 um channels, so the kick follows over a few nanoseconds, after the buses have settled. The same run then finished.

## Open

While the switches are open, the kicked rail puts up to vdd plus 0.18 V (1.5 V at fast) from drain to gate on XMTGC and across XMTSW, XMTCH and the hold inverter. That is above the 1.32 V top of the supply range. No bench checks device voltages, and this stress is not yet designed out.
