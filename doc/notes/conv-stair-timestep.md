# Staircase stopped on 'timestep too small'

## Failure

In the sign-off run, the staircase of mismatch sample 2 at typical stopped at 11.253 us with 'timestep too small' (1.25e-20 s). That is 3 ns after a rising clock edge, while both ternary comparators regenerate in the first step of the second conversion. Earlier runs stopped in the same way at other comparator edges in other samples (17.25 us at typical, 7.25 us at fast), and a run that stops gives no figure, so conversion_corners could not be judged.

## Cause

Not traced to one device. The stop repeats exactly on the same netlist and sample, and only with gear integration. A copy of the deck cut at 11.6 us stopped the same way with gear and with gear at maxord=2, and ran through with trap (106 s) and with gear at itl4=100 and chgtol=1e-16 (278 s).

## Fix

The staircase integrates with trap. A 1 Tohm shunt on every node (rshunt) stays in, because it cleared an earlier stop of the same kind.
