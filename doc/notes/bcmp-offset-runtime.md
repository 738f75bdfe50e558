# Trim search of bcmp spent most of its time idle

## Failure

The model bench runs bcmp_offset's trim search at every corner to find the binary comparator's offset. At typical it took 320 s, a third of the bench's CPU time, for twelve transients.

## Cause

Each transient ran 800 ns with its step capped at 50 ps, and the first 500 ns passed before the enables rose, with bpre off and the latch gated. Only the 245 ns from the enable to the rising clock edge bear on the decision.

## Fix

The enables now rise 5 ns into the first low phase and the latch decides at the first rising edge, at 250 ns, so each transient is 300 ns. The preamplifier gets the same 245 ns as in cycle 5. At typical the offset read -0.137 mV without mismatch against -0.14 mV before, and -6.504 mV with mismatch seed 103 in both forms, in 119 s instead of 320 s.
