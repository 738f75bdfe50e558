# DAC A against DAC B after the preamplifier grew

## Failure

The preamplifier's input pair was enlarged from 2 um by 0.15 um to 3 um by 0.3 um to lower the binary comparator's offset. In the next sign-off run, dac_match gave 0.215 LSB at fast between DAC B's thresholds and DAC A's (limit 0.2 LSB), where it had given 0.044 LSB before.

## Cause

Only DAC A's top plates carry bpre. Its input capacitance depends on the top-plate voltage, so it bends DAC A's thresholds away from DAC B's at the large excursions of the first steps, and the larger pair made this visible.

## Fix

DAC B's top plates carry an idle copy of bpre (enable low and its mirror off, so it draws no current), which is exactly the state of the real bpre in the ternary steps. dac_match at fast then gave 0.035 LSB.
