# Delay cells and series pairs of sampctl

## Failure

The review measured 1.75 V for 0.44 ns across the delay cells (XMC1 to XMC4, XMD5) at fast, and the inner nodes of the series pairs pumped past the rails (1.44 V for 32 ns on XMD1 and XMD2, 1.39 V for 43 ns on XMA3). In the first version of the new sampling logic, 2.2 fF capacitors on the inner nodes of the request latch and the driver-enable NOR still left them 0.09 V above vdd for 35 ns at fast, which put 1.41 V on XMQ5 and XMG1.

## Cause

The delay came from 3 um channels, whose gate capacitance coupled the edge of tsl 0.4 V past the rails onto tsd1 and tsd. A series pair's inner node floats when both devices are off, and if the pair turns off from the rail side last, the rail-side device's channel charge pushes the node beyond the rail it was tied to. A capacitor only scales the excursion down and the node holds it until leakage removes it.

## Fix

The delay now comes from 0.5 um devices charging 38 fF cap_cmim on tsd1 and tsd, as in a trial of the review. In every series pair the input that switches first sits next to the rail, so the inner node is left at the output's level, between the rails, when the second device turns off. The capacitors on the inner nodes were removed. The old series pair of the top-plate NAND is gone, because samp now drives the top plates through a plain inverter.

## Status

This change is part of the sampling network of the note Sampling start at full-scale steps, which the cells now hold with the levels of the note Sampling logic rail.
