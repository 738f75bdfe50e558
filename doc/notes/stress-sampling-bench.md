# Sampling network stress bench

The sampling_stress testbench runs the whole core with the co-simulated sequencer through power-up, ten cycles of reset and three conversions, of codes 647, 0 and 647 at their centres. The inputs are driven through 50 ohm and step full scale in cycle 1 of the conversion before, so the second sample starts from a full-scale step down and the third from one up. benches/stress.py then reads every transistor of sampctl, the four bootsw and the four DAC halves (493 devices) from the netlist that was simulated, and measures |Vgs|, |Vgd| and |Vds| of each over the three conversions (5.5 us to 20.5 us).

| figure | meaning |
|---|---|
| sustained_v | highest voltage that any device holds across one terminal pair for longer than 1 ns |
| peak_v | highest voltage across any terminal pair, however short |

The log gives one line for each device with the peak, the held level and the longest time above 1.32 V within one conversion, for each terminal pair. Times are taken on the piecewise-linear waveform between the simulator's time points, with the crossings interpolated, so a plateau between two sparse points counts in full.

The deck is written by tools/gen_sampling_stress.py, which reads the cells and saves only the nets on a terminal of a measured device. You must rerun the generator after you add or rename a net in sampctl, bootsw or the DAC half, otherwise stress.py stops with the net that is not in the data.

## Results on the committed circuit

| corner | sustained_v | peak_v | devices held above 1.32 V |
|---|---|---|---|
| typical | 1.3104 V | 1.7048 V | 0 |
| slow | 1.3198 V | 1.7419 V | 0 |
| fast | 1.3200 V | 1.6523 V | 3, by under 20 uV |

Each figure is from `signoff sim signoff/whirladc.toml sampling_stress --corner CORNER --out build/ss_D_CORNER` on the cells of commit 983c5db, which the committed cells repeat with changed comments only. At typical and slow the worst device is the top-plate switch of DAC B's N half (XMTBN), gate to drain, while the input switches close and kick its top plate. At fast it is XMQ1 of sampctl, gate to drain, 1.32001 V at five decimals, with clk at the supply. The note Sampling logic rail gives the attempts before these figures.

The first cut's network read 1.539 V at typical, 1.453 V at slow and 1.654 V at fast, with the four top-plate switches above 1.32 V for 9.2 ns of a conversion at fast and the kicked gate rail at 1.50 V across six sampctl devices for 4.5 us of every conversion.

## Failure at slow power-up

With the codes in the order 0, 647, 0 the deck stopped at slow on 'timestep too small' at 164.9 ns, in the supply ramp, with the rsil segments of both preamplifiers beyond vmax in the failing iterations. The same stop came with a 50 ns step cap. The deck ran through at reltol=1e-4 (1.450 V sustained, 350 s of CPU time), and also at reltol=1e-3 with the codes in the staircase's order, 647 first (1.453 V, 213 s). The bench uses the second, so it starts from the same input as the staircase and keeps reltol at 1e-3. Both orders put a full-scale step both ways in front of a sample.
