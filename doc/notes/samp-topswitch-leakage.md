# Top-plate switch leakage at the fast corner

## Failure

The first full staircase at the fast corner (conv_stair, 1.32 V, 85 C, no mismatch) read code 5 for the input at the centre of code 0. Every other code of the staircase was exact. With the switch stacked (below) it still read 1 or 2 for code 0, and mismatch sample 1 at fast reached 4 LSB, the limit of conversion_corners.

## Cause

For an input near the bottom of the range, DAC A's first ternary threshold (+w/2) pulls its N top plate to about -0.14 V for the whole of cycle 1. The top-plate switch is then off with its gate at 0 V but its top-side terminal below it, so it conducts in weak inversion from vx into the top plate. A probe of sampctl alone, with that top plate held at -0.135 V, measured 40 nA at fast, 1.1 nA at typical and 1.5 pA at slow for a single device. Over 500 ns, 40 nA moves 20 fC onto a 1.5 pF top plate, about 4.5 LSB.

A stack of two 0.6 um devices, whose middle node rises, cut this to a few nA. Neither a longer nor a narrower channel helps much. A longer channel leaks more (420 nA at L = 0.5 um, 370 nA at L = 1 um), because the kit's short devices have the higher threshold. A DC probe of the stack alone at fast (top at -0.14 V, vx at 0.5 V) gave the figures below, so the leakage barely follows the width.

| stack | off-state gate | leakage at fast |
|---|---|---|
| 2 × 0.6 um | 0 V | 8.2 nA |
| 2 × 0.15 um | 0 V | 7.0 nA |
| 3 × 0.15 um | 0 V | 4.3 nA |
| 2 × 0.6 um | -0.2 V | 0.11 nA |
| 2 × 0.6 um | -0.3 V | 0.015 nA |

## Fix

The open gates now sit below the lowest top-plate level. The gate pulldown (XMTGD) returns to a rail, tneg, that is held at vss until trk falls, about 3 ns after the top opens, and is then kicked down by 41 fF from a delayed copy of trk. When the switches close, trk rises first, the rail returns to vss, and the boost network lifts the gate as before. How the rail is held and kicked is in the note Kicked gate rail of the top-plate switches.

sampctl_leak measures the fix. It holds DAC A's N top plate at -0.14 V from just after the drivers turn on and integrates the charge that reaches it over 500 ns, from 300 ns to 800 ns. The charge is converted at 1 LSB = 3.086 mV on a 1.46 pF half (4.506 fC). The row review_top_leakage holds it to 0.25 LSB at every corner.

| sampctl_leak | leak_lsb | open gate, mean |
|---|---|---|
| gate at vss (first cut's sampctl), fast | 0.91 | 0 mV |
| kicked rail, fast | 0.033 | -177 mV |
| kicked rail, typical | 0.0028 | -184 mV |
| kicked rail, slow | 0.0027 | -171 mV |

These are `signoff sim signoff/whirladc.toml sampctl_leak --corner CORNER` runs on the schematic.

On the drawn comparators of commit 91fd671, the staircase at fast without mismatch read 1 for code 0 with the kicked rail and 2 with the first cut's sampctl, in otherwise equal decks. Both read most other codes 1 high as well, so that remaining LSB is not leakage. sampctl_edges still meets its order rows with the rail in place: top_to_switch_ns 3.66 at slow and 3.35 at fast.

## Still open

The kicked rail puts vdd plus the kick across some gate oxides while the switches are open, 1.50 V at fast on XMTGC, XMTGD, XMTSW, XMTCH and the hold inverter. The sampctl_stress testbench measures it, and the attempts to remove it are in the note Kicked gate rail of the top-plate switches.
