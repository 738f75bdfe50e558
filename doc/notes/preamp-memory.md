# Preamplifier memory between binary steps

## Failure

bpre_memory, run on the first cut's bpre at typical without mismatch, read 0.129 LSB of input-referred error 1 ns before the clock edge that follows an 8-LSB opposite step (-7.5 LSB to +0.5 LSB), against 0.1 LSB of budget. The error after bpre's start in cycle 5 was 0.087 LSB. bcmp_delay printed a gain of 1.5 for a 1 mV input, because its output was read 239 ns after the step, before the stage had settled.

## Cause

Each load was 121 kohm of 0.5 um rsil, 8.9 mm of poly whose own capacitance the kit's model places at both ends. Its time constant is near 50 ns, and the line's distributed tail leaves about 1.5 % of the previous output after the 245 ns between a DAC step and the next clock edge. The time constant grows with the square of the resistance.

## Fix

The load is now 77 kohm (40 straight 141 um segments in series, as drawn), with a 1:20 mirror that doubles the tail to 10 uA, so the gain stays above 5. The input pair grew to 6 um by 0.3 um, which also lowers the converter's offset. On the schematic, bpre_memory read 0.0046 LSB at typical, 0.0042 LSB at slow and 0.0047 LSB at fast, with gains of 6.2, 6.3 and 5.7, and bcmp_noise at 85 C read 0.25 mV at typical and 0.32 mV at fast, below the first cut's 0.34 and 0.41 mV. The cost is about 3 uW more at 50 % duty.

The memory row (review_preamp_memory, at most 0.1 LSB at every corner) runs bpre with blatch clocked as its load, so the latch's kickback is part of the figure.
