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
