# Top-plate switch leakage at the fast corner

## Failure

The first full staircase at the fast corner (conv_stair, 1.32 V, 85 C, no mismatch) read code 5 for the input at the centre of code 0. Every other code of the staircase was exact.

## Cause

For an input near the bottom of the range, DAC A's first ternary threshold (+w/2) pulls its N top plate to about -0.14 V for the whole of cycle 1. The top-plate switch is then off with its gate at 0 V but its top-side terminal below it, so it conducts in weak inversion from vx into the top plate. A probe of sampctl alone, with that top plate held at -0.135 V, measured 40 nA at fast, 1.1 nA at typical and 1.5 pA at slow. Over 500 ns, 40 nA moves 20 fC onto a 1.5 pF top plate, about 4.5 LSB.

## Fix

Each top-plate switch is now a stack of two 0.6 um devices, whose middle node rises and cuts the leakage to 7.2 nA at fast (same probe). The staircase at fast then read code 2 for code 0 and was exact elsewhere. A longer channel was tried first and leaked more (420 nA at L = 0.5 um, 370 nA at L = 1 um), because the kit's short devices have the higher threshold. A third device in the stack gave 4.3 nA.

## Still open

The remaining 2 LSB at the bottom of the range at fast needs the off-state gate of the top-side device below the lowest top-plate level, for example a gate that is coupled below ground when the switch opens. This is listed in signoff/pending with the conversion_corners row.
