# Staircase stops with the new sampling network

## Failure

With the sampling network of the note Sampling start at full-scale steps, conv_stair at typical without mismatch stopped on 'timestep too small' at 15.75 us, at the clock's rise in cycle 0 of the third conversion, where tracking now starts (conv_stair13_typical). The stress testbench of the whole core stopped the same way at 15.75 us at fast with 0.6 um top-plate switches (sampling_stress12_fast), and at 16.254 us at typical with 1.2 um switches (sampling_stress13_typical), 4 ns after the first ternary decision of the third conversion.

## Attempts

Each of the changes below stopped the staircase at a rising clock edge in cycle 0 with a last step of 6.25e-20 s.

| attempt | change | conv_stair, typical |
|---|---|---|
| 1 | 2.2 fF cap_cmim on each top-plate switch stack's middle node | stopped at 15.75 us |
| 2 | trk's pull-up 0.3 um with a 0.5 um channel, so tracking starts more slowly | stopped at 15.75 us |
| 3 | 14 fF on disd, so tracking starts a few nanoseconds later | stopped at 15.75 us |
| 4 | drivers back at the vdd level (core and output stage as before) | stopped at 15.75 us |
| 5 | boost capacitor 188 fF instead of 122 fF (the adopted network) | stopped at 30.75 us, the clock's rise in cycle 0 of the sixth conversion |

A rerun of the staircase's own deck from 15.4 us to 15.76 us, whose shorter span limits ngspice's internal step to 7.2 ns against the deck's 50 ns cap, passed the clock edge. Copies of conv_stair with the step capped at 20 ns and at 10 ns finished with the 122 fF network and read every code exactly, with power_uw 8.556 (supply 7.109 uW, reference 0.847 uW, bias 0.6 uW), against 8.38 uW before. With the adopted 188 fF network the 20 ns copy also read every code exactly, with power_uw 8.557 (build/c20, conv_stair at typical without mismatch).

## Cause

Not found. The stop does not move with the tracking start, so it is not traced to one device. The staircase runs at reltol=1e-3 with KLU and a 50 ns step cap.

## Status

With a 20 ns step cap the trial network still stopped the staircase at slow without mismatch (15.75 us) and in slow mismatch sample 1 (30.75 us), and agree's staircases at typical and slow stopped too, each at a rising clock edge in cycle 0. The trial network was therefore not adopted, and the staircase keeps its 50 ns step cap with the first cut's sampling network.
