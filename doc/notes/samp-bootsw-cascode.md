# Cascode of the input switch bus pulldown

## Failure

The bus pulldown of bootsw is a cascode (XMGC, gate at vdd) over the device that trk switches (XMGD). In a step probe of the whole core at the slow corner with a full-scale input, XMGC held 1.40 V from drain to source for 66 ns after tracking started, with a peak of 1.72 V.

## Cause

While the bus rises to the input plus vdd, XMGD is off and the node between the two devices (casc) can only rise through XMGC. At -40 C it stays well below vdd less a threshold for tens of nanoseconds, and settles near 0.74 V at 1.08 V. With a 1 V input the bus sits at about 2.03 V, so the input plus a threshold lies across XMGC.

## Attempts

1. A weak device from the input to casc, gated by the bus, to hold casc at the input while tracking. This turned XMGC on for a low input, and the bus then drooped from 1.22 V to 0.87 V within 50 ns at fast (sampling_stress9_fast). It was removed.
2. A minimum PMOS from vdd to casc, gated by trkb, holds casc at vdd while tracking. XMGC then holds the bus less vdd, at most the input, and XMGD holds vdd. It turns off as XMGD turns on when trk falls.

Attempt 2 removed the stress in the trial network. Its figures are in the note Sampling start at full-scale steps.

## Status

This change is part of the sampling network of the note Sampling start at full-scale steps, which the cells now hold with the levels of the note Sampling logic rail. The cascode's gate and the holding device now sit at vlow instead of vdd.
