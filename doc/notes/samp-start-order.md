# Sampling start at full-scale steps

## Failure

In the first cut, samp's rise turned the sampled drivers off at once, closed the input switches once the drivers were off, and closed the top-plate switches last. At a full-scale step between two samples the bottom plates went straight from the last conversion's pattern to the new input while the top plates floated. The tops moved by about 0.95 V (to -0.47 V and 1.47 V), and the top-plate switches then held 1.97 V from gate to drain for 6.6 ns at the fast corner.

## Cause

The whole input change reached the floating top. Closing the top plates first does not hold them on its own, because the top-plate switch (a stack of two 0.6 um devices, 3 to 4 kohm) gives the top a time constant of 4.5 to 6 ns against about 0.1 ns through the input switches. With its gate boosted to vx plus about 0.9 of vdd, any dip of the top below vx adds to a gate-to-top voltage that is already near 1.2 V at fast.

## Trial network

In the trial network sampling starts in two steps, and the top plates are held at vx through both. Its cells are in commit 3ada5f6. It was not adopted (see Status below), so the cells keep the first cut's order.

| edge | sampctl |
|---|---|
| samp rises (clock falls, cycle 0 starts) | top plates close, sampled drivers stay on and set the start pattern that the sequencer writes at the same edge |
| clock rises, 250 ns later | a latch in sampctl takes the tracking request, the drivers turn off, and the input switches close once the drivers are confirmed off |
| samp falls | top plates open, input switches open about 3 ns later, drivers turn on |

The latch (req) is set by the clock only while samp is high and holds through the clock's fall, which comes about 0.5 ns before samp's. Sampling still ends in the old order, so review_top_to_switch and review_switch_to_driver are unchanged.

With this order the row review_switch_to_top no longer describes the start, and a row review_top_to_driver took its place in the trial: the time from the top-plate switches on to the drivers off, at least 100 ns. At the slow corner the largest sampled capacitor settles with a time constant of about 15 ns through its driver, so 100 ns leaves under 0.2 % of a full step on the bottom plates when the input switches close. A planted fault that enabled the drivers from samp, as the first cut did, made that row read 0.30 ns at fast.

Each step still moves the tops, because the switches can't follow the drivers or the input switches. The start pattern is not exactly mid-scale either. DAC A's N half and DAC B's P half sample with one quarter of group 1 up (a bottom-plate average of 0.34 V) and the other two halves with three up (0.66 V), so a top can be kicked by up to about 0.45 V below vx before its switch pulls it back. The boost of the top-plate switch gate therefore charges to vref instead of vdd, through a 188 fF capacitor that lifts the gate to about vx + 0.88 V at every corner. A 0.45 V dip then holds the switch above 1.32 V only for its first few hundred picoseconds, whatever the supply. The same change took the kicked rail's devices to about 1.18 V, since every device that meets the rail takes its high level from vref.

## Attempts on the top-plate switch

| attempt | change | result |
|---|---|---|
| 1 | new order only, first cut's switch and boost | top-plate switches at 1.60 V held for 6.7 ns at fast (step probe outside the project) |
| 2 | switches four times wider (2 × 2.4 um), boost capacitor cut to 90 fF so the gate sits about 0.9 V above vx at fast | top-plate switches below 1.32 V held at fast (step probe outside the project) |
| 3 | as 2, with the boost charged to vref through 188 fF | sustained_v 1.2966 V at typical, 1.3034 V at slow and 1.3217 V at fast (sampling_stress11), but vx_settling read 11.22 mV at fast against 10 mV (vxgen_settle11_fast), because the wider open switches leak from vx into the tops during reset |
| 4 | first cut's width (2 × 0.6 um), boost charged to vref through a 74 fF capacitor | review_top_leakage 0.036 LSB and vx_settling 3.87 mV at fast, but sampling_stress at fast and conv_stair at typical both stopped on 'timestep too small' at 15.75 us, where tracking starts in the third conversion (sampling_stress12_fast, conv_stair12_typical) |
| 5 | 2 × 1.2 um, boost charged to vref through a 122 fF capacitor | bootsw_thd read -69.3 dBc at fast against -70 dBc (bootsw_thd13_fast), because that testbench holds the boosted gate for 30 us and the smaller boost droops, and conv_stair at typical stopped at 15.75 us (conv_stair13_typical) |
| 6 | 2 × 1.2 um, boost charged to vref through a 188 fF capacitor | figures below; not adopted, see Status |

## Results

The figures below are schematic runs of attempt 6, `signoff sim signoff/whirladc.toml BENCH --corner CORNER -j 1 --out build/runs/BENCH14_CORNER`. The sampling_stress, bootsw_thd at fast, vxgen_settle at fast and sampctl_leak at fast figures come from the same cells run in a copy of the tree. sampling_stress measures every transistor of sampctl, the four bootsw and the four DAC halves over three conversions (codes 647, 0, 647 through 50 ohm).

| bench | figure | typical | slow | fast |
|---|---|---|---|---|
| sampling_stress | sustained_v | 1.3037 V | 1.3097 V | 1.3217 V |
| sampctl_edges | top_to_switch_ns | 4.46 | 6.79 | 3.36 |
| sampctl_edges | top_to_driver_ns | 250.2 | 250.5 | 250.0 |
| sampctl_leak | leak_lsb | 0.0031 | 0.0027 | 0.061 |
| vxgen_settle | vx_error_mv | 1.09 | 2.25 | 6.07 |
| bootsw_thd | thd_dbc | -105.6 | -102.0 | -82.3 |
| bootsw_ron | ron_max_ohm | | 416.8 | |
| dac_match | threshold_mismatch_lsb | 0.0073 | 0.0022 | 0.090 |
| sampctl_stress | stress_max_v | 1.664 V | 1.586 V | 1.732 V |

At typical and slow no device holds more than 1.32 V for longer than 1 ns. At fast 58 devices do, all within 2 mV of it: the recharge device, boost switch and cascode of each bootsw (1.322 V, the bus a few millivolts below vss while the drivers switch) and the request latch and trk delay of sampctl (1.321 V). sampctl_stress (review_sampctl_stress, the largest voltage of any sampctl device for any time) is still missed at every corner. Its worst device is now XMTPD, gate to source, as the boost's base plate dips when the boost starts, for well under a nanosecond. The staircase stopped with this network at its former 50 ns step cap and runs with a 20 ns cap, as described in the note Staircase stops with the new sampling network.

## Status

The trial network was integrated with the redrawn comparators, and the staircase was run at every corner with mismatch samples 1 and 2 (`signoff sim signoff/whirladc.toml conv_stair --corner CORNER --samples 2`) and the agree testbench at each corner. With the staircase's step capped at 20 ns, slow without mismatch stopped on 'timestep too small' at 15.75 us and slow sample 1 at 30.75 us, each at the clock's rise in cycle 0 where tracking starts, and agree's staircases stopped at typical and slow. A staircase that stops gives no code, and conversion_typical and conversion_corners were met with the first cut's network, so the trial network was not adopted. On the same cells sampling_stress read sustained_v 1.3038 V at typical, 1.3097 V at slow and 1.3217 V at fast, against 1.539, 1.453 and 1.654 V for the first cut's network, so it remains the best figure of the row review_sampling_stress. The trial's cells are in commit 3ada5f6, and the changes are the ones described in this note and in the notes on the driver level, the bootsw cascode and the series nodes.

The trial ran its logic and its driver levels from vref, which the design review rejects (finding J2). Commits d5f8593 to 4addfdc took it onto a clamped rail of sampctl's own and tried eleven variants (note Sampling logic rail). The one that met review_sampling_stress at every corner left four other testbenches without an operating point, and those that converged missed the row at slow or fast, so none was adopted. The staircase's stops with the trial cells are the simulator's, and the staircase now restarts past them (note Staircase run time and 'timestep too small').
