# Staircase stopped on 'timestep too small'

## Failure

Several staircase runs stopped with 'timestep too small' (1.25e-20 s), and a run that stops gives no figure, so conversion_corners could not be judged. With gear integration the stops came 3 ns after a rising clock edge, while the ternary comparators regenerate (11.253 us in mismatch sample 2 at typical, 7.25 us and 17.25 us in other samples). With trap integration they came during the supply ramp (87 ns to 250 ns, in the nominal run at typical and in mismatch samples at slow and fast).

## Cause

Not traced to one device. Each stop repeats exactly on the same netlist and sample. A copy of the gear deck cut at 11.6 us stopped the same way with maxord=2 and with itl4=100, and ran through with trap, and with chgtol=1e-16. A copy of the trap deck cut at 600 ns stopped with trap even at itl4=100 and ran through with gear.

## Fix

The staircase integrates with gear at chgtol=1e-16, which ran through both kinds of stop (the 11.6 us copy in 248 s against 131 s at the default chgtol, and the 600 ns copies of slow sample 1 and fast sample 2). The supply ramp ends at 200 ns, clear of the clock edge at 250 ns, and a 1 Tohm shunt on every node (rshunt) stays in, because it cleared an earlier stop of the same kind. The cost is about twice the run time.
