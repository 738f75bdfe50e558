# Input switch on-resistance at the slow corner

## Failure

The first cut sized the input switch of a 13.5 Cu capacitor at 2 um (L = 0.13 um). The bootsw_ron testbench drives that switch from the boosted gate bus and ramps the input from 0 V to 1 V, one step in each 500 ns tracking window. At the slow corner (1.08 V, -40 C) the on-resistance peaks at 1 V input, where the body effect of the switch is largest.

| boost capacitor | switch width | gate overdrive at 1 V input | ron_max_ohm (slow) |
|---|---|---|---|
| 16 um square, 387 fF | 2 um | 0.98 V | 767 |
| 24 um square, 868 fF | 2 um | 1.03 V | 638 |

## Cause

A boost network that charges to vdd can't lift the gate above in + vdd. With 0.9 of vdd or more already on the gate, a larger boost capacitor gains little, and 500 ohm would have needed about 1.09 V of overdrive at a 1.08 V supply.

## Fix

The input switches were widened in proportion to their capacitors (3 um for 13.5 Cu, 1 um for 4.5 Cu, 0.35 um for 1.5 Cu, 0.22 um for 1 Cu, the 0.5 Cu switch stays at the 0.15 um minimum). The bench now uses the real capacitor array of a half, so the gate bus carries its real load. The slow run of bootsw_ron gives 418 ohm, peaking at 1 V input.
