# Sampling network stress bench

The sampling_stress testbench runs the whole core with the co-simulated sequencer through power-up, ten cycles of reset and three conversions, of codes 647, 0 and 647 at their centres. The inputs are driven through 50 ohm and step full scale in cycle 1 of the conversion before, so the second sample starts from a full-scale step down and the third from one up. benches/stress.py then reads every transistor of sampctl, the four bootsw and the four DAC halves (481 devices) from the netlist that was simulated, and measures |Vgs|, |Vgd| and |Vds| of each over the three conversions (5.5 us to 20.5 us).

| figure | meaning |
|---|---|
| sustained_v | highest voltage that any device holds across one terminal pair for longer than 1 ns |
| peak_v | highest voltage across any terminal pair, however short |

The log gives one line for each device with the peak, the held level and the longest time above 1.32 V within one conversion, for each terminal pair. Times are taken on the piecewise-linear waveform between the simulator's time points, with the crossings interpolated, so a plateau between two sparse points counts in full.

The deck is written by tools/gen_sampling_stress.py, which reads the cells and saves only the nets on a terminal of a measured device. You must rerun the generator after you add or rename a net in sampctl, bootsw or the DAC half, otherwise stress.py stops with the net that is not in the data.

## Results on the committed circuit

| corner | sustained_v | peak_v | devices held above 1.32 V | CPU time of ngspice |
|---|---|---|---|---|
| typical | 1.539 V | 1.787 V | 20 | 207 s |
| slow | 1.453 V | 1.787 V | 8 | 196 s |
| fast | 1.654 V | 1.898 V | 149 | 277 s |

Each figure is from `signoff sim signoff/whirladc.toml sampling_stress --corner CORNER -j 1 --out build/runs/sampling_stress_CORNER_2`, with six to eight other ngspice runs sharing the 8-core machine. The worst devices at every corner are the four top-plate switches nearest the top plates (XMTAP, XMTAN, XMTBP, XMTBN), gate to drain. At fast they are above 1.32 V for 9.2 ns of a conversion, with 1.90 V at the peak. The kicked gate rail follows at typical and fast, with 1.50 V at fast across XMTGC, XMTGD, XMTSW, XMTCH and the hold inverter for 4.5 us of every conversion. At fast the series devices of the sampled drivers (XMN2) hold up to 1.48 V, gate to drain, for tens of nanoseconds, and at slow the bootsw cascodes (XMGC) hold 1.40 V, drain to source, for about 60 ns.

## Failure at slow power-up

With the codes in the order 0, 647, 0 the deck stopped at slow on 'timestep too small' at 164.9 ns, in the supply ramp, with the rsil segments of both preamplifiers beyond vmax in the failing iterations. The same stop came with a 50 ns step cap. The deck ran through at reltol=1e-4 (1.450 V sustained, 350 s of CPU time), and also at reltol=1e-3 with the codes in the staircase's order, 647 first (1.453 V, 213 s). The bench uses the second, so it starts from the same input as the staircase and keeps reltol at 1e-3. Both orders put a full-scale step both ways in front of a sample.
