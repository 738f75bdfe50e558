# Staircase run time and 'timestep too small'

conv_stair integrates with gear at reltol=1e-3 and the default chgtol, solves with KLU, and caps the step at 50 ns. ngspice keeps trtol at 1 because the deck holds XSPICE devices. The supplies, IBIAS and the inputs rise together from 50 ns to 200 ns, so the run starts from the all-zero operating point, which converges without gmin stepping and without the transient fallback. The VDD ramp carries a breakpoint every 10 ns.

## Failure

Several staircase runs of the first cut stopped with 'timestep too small' (1.25e-20 s), and a run that stops gives no figure. With gear the stops came 3 ns after a rising clock edge, while the ternary comparators regenerate (11.253 us in mismatch sample 2 at typical, 7.25 us and 17.25 us in other samples). With trap they came during the supply ramp. A charge tolerance of 1e-16 cleared them, but every staircase then took about 15 minutes of one core, three times the aim.

## Cause

The time went into time points, not into the solver. Device evaluation was 88 % of the analysis, and KLU saved 4 %. A copy of the first cut's typical deck cut at 11.6 us gave the figures below (CPU time of ngspice alone, one core).

| options | CPU time | accepted, rejected points |
|---|---|---|
| chgtol=1e-16, step cap 10 ns (first cut) | 164.5 s | 8,824, 3,089 |
| default chgtol, step cap 10 ns | 69.1 s | 3,336, 710 |
| default chgtol, step cap 250 ns | 65.2 s | 2,540, 717 |

The stops themselves were not traced to one device. Each one lands on a clock breakpoint or just after it, Newton then fails at every step down to 3e-19 s, and ngspice records no cause. During the failing iterations the rsil segments of both preamplifiers warn that they are beyond vmax, which only shows how far the iterations stray. The stops are chaotic. On the drawn comparators the slow corner stopped at the rising clock edge at 22.75 us with a 250 ns step cap, and ran through when only the end time of the run was changed, or when every node got 1 aF (a 10 aF shunt moved the stop to 27.25 us). The first cut's deck of mismatch sample 2 at typical, cut at 11.6 us, ran through at the default chgtol.

Two settings did stop the run repeatably. With trtol=7 (`set xtrtol=7`) and a 250 ns step cap the step doubled four times across the supply ramp and the run stopped at 88.4 ns, with or without the ramps of IBIAS and the inputs. A breakpoint every 10 ns of the VDD ramp cleared that stop. trtol=7 also moved codes by up to 6 LSB at typical without mismatch, so trtol stays at 1.

## Fix

The deck runs at the default chgtol with a 50 ns step cap, the breakpointed VDD ramp and KLU. On the drawn comparators at typical without mismatch it read the same codes and power as the first cut's options (8.47 uW against 8.49 uW).

The figures below are CPU time (user and system) of one staircase run, with three runs sharing the machine. The first cut's options were timed around `signoff sim ... conv_stair --corner CORNER --samples 0`, which adds signoff's own netlisting and extraction. These options were timed on the ngspice process of `signoff sim signoff/whirladc.toml conv_stair --corner CORNER --samples 2` for each corner. The drawn comparators are those of commit 91fd671, and the first-cut comparators those of commit f6f3bc2.

| conv_stair | first cut's options | these options | worst code error |
|---|---|---|---|
| typical, first-cut comparators | 15.0 min | | 0 (first cut's options) |
| slow, first-cut comparators | 15.4 min | | 0 (first cut's options) |
| fast, first-cut comparators | 14.9 min | | 1 (first cut's options) |
| typical, drawn comparators | 20.3 min | 6.4 min | 1 |
| typical sample 1 and 2, drawn comparators | | 6.4 and 6.6 min | 2 and 1 |
| slow, drawn comparators | | 6.0 min | 0 |
| slow sample 1 and 2, drawn comparators | | 6.0 min, stopped | 2, none |
| fast, drawn comparators | | 6.5 min | 1 |
| fast sample 1 and 2, drawn comparators | | 6.4 and 6.4 min | 3 and 0 |

Every run that finished took under 7 minutes of one core, within the review's 8 minutes, but none met the aim of 5 minutes.

## Final state

Slow mismatch sample 2 stopped at 21.0039 us, 3.9 ns after samp fell, where trk falls, the four gate buses discharge and the gate rail is kicked in the same few hundred picoseconds. Once the kick inverter was given 0.5 um channels, so that the kick follows over a few nanoseconds, the same sample ran through (note Kicked gate rail of the top-plate switches).

The latches were then redrawn and the rail's reservoir enlarged, and the run time grew. The seven staircases of one sign-off run, rerun from their run folders with seven at a time on the 8-core machine, took 485 to 521 s of CPU time each. Fast mismatch sample 2, the slowest, took 526 s (8.8 min) of CPU time when it ran alone. That is above the review's 8 minutes, and the three further attempts below did not close it. Each was timed on that deck with up to eight runs sharing the machine, against 593 s for the deck as it stands in the same conditions.

| attempt | CPU time | codes |
|---|---|---|
| step cap 100 ns | 517 s | the run lost valid after the sixth conversion (max_err_lsb 1555) |
| step cap 250 ns | 607 s | exact |
| reltol 2e-3 | 514 s | exact there, but typical mismatch sample 2 lost valid after its sixth conversion |
| trap in place of gear | 517 s | exact, not adopted, because trap stopped the first cut's runs in the supply ramp |
| kick inverter at 0.13 um channels | 591 s | exact |

The staircase therefore stays at gear, reltol 1e-3 and a 50 ns step cap, and its run time is listed in signoff/pending.
