# Staircase run time and 'timestep too small'

conv_stair integrates with gear at reltol=1e-3 and the default chgtol, solves with KLU, and caps the step at 50 ns. ngspice lowers trtol from 7 to 1 for a deck with XSPICE devices, and the deck leaves it there. The supplies, IBIAS and the inputs rise together from 50 ns to 200 ns, so the run starts from the all-zero operating point, which converges without gmin stepping and without the transient fallback. The VDD ramp carries a breakpoint every 10 ns.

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

The staircase therefore stayed at gear, reltol 1e-3 and a 50 ns step cap, and its run time was listed in signoff/pending.

## Where the time goes

The staircase was profiled again on the drawn comparators, on copies of the decks that signoff wrote, run with `rusage all` and cut at 15.8 us (power-up, reset and the first two conversions). The machine has 8 cores (`nproc`), and other runs shared it throughout, with a 1-minute load average between 1.5 and 8.4. The CPU time of one Newton iteration moved between 5.1 and 7.3 ms with that load, so counts of time points and iterations are the firmer figures.

Device evaluation is 89 % of the analysis (97 of 109 s in the cut fast deck), factoring 6 % and solving 2 %. At typical the cut deck took 3,908 accepted and 1,131 rejected time points, 21,181 Newton iterations and 118 s. After reset a clock cycle takes about 140 points, and 78 % of them lie within 6 ns after a clock edge (69 after the falling edge, 40 after the rising edge). There the step is 20 to 40 ps while the clock ramps, collapses to 1 to 2 ps at each breakpoint of the sequencer bridge and of the clock ramp, and then grows about 1.3 times a point while the DAC and comparators settle. Only 96 steps in the two conversions reached the 50 ns cap.

The converter holds 946 transistors, 687 cap_cmim units (680 of them in the four DAC halves, each with its own 55 mohm series node), 160 rsil segments in bpre and its idle copy, and 5,263 circuit equations.

| block | transistors | other kit devices |
|---|---|---|
| four DAC halves | 380 | 680 cap_cmim |
| sequencer bridge buffers (42 sg13g2_buf_1) | 168 | |
| ctlinv | 76 | |
| sampctl | 61 | 3 cap_cmim |
| bpre and its idle copy, extracted | 62 | 160 rsil |
| tcmp (two), extracted | 60 | 4 cap_cmim |
| cmpgate, extracted | 48 | |
| four bootsw | 40 | 4 cap_cmim |
| blatch, extracted | 32 | 2 cap_cmim |
| vxgen | 19 | 3 cap_cmim |

Each change below was timed on the cut deck. The first three rows are at fast, the rest at typical.

| change | accepted, rejected points | iterations | CPU time |
|---|---|---|---|
| none (fast) | 3,970, 1,100 | 21,289 | 111 s |
| bridge buffers as sg13g2_inv_1 behind an inverting bridge | 4,078, 1,051 | 21,283 | 112 s |
| idle bpre removed from the core | 3,975, 1,095 | 21,270 | 125 s |
| none (typical) | 3,908, 1,131 | 21,181 | 118 s |
| trtol 2 | 3,205, 829 | 20,033 | 104 s |
| trtol 2, vntol 1e-5 | 3,207, 827 | 20,063 | 111 s |
| trtol 2, bridge edges of 200 ps | 3,153, 780 | 19,763 | 113 s |
| trtol 2, itl4 25 | 3,205, 829 | 20,033 | 135 s |
| trtol 2, schematic comparators | 2,929, 675 | 17,382 | 86 s |
| trtol 3 | 2,878, 606 | 17,475 | 128 s |

The buffers and the idle bpre barely change the iteration count, and their share of the evaluation is below the noise of the shared machine. The bridge's breakpoints cost about 1 % of the iterations. The extracted comparators' parasitics cost about 13 % of the iterations, but the rows need the extracted netlists. With itl4 raised from 10 to 25 the run took exactly the same points, so every rejected step was rejected on truncation error and none on Newton failure. trtol 2 cuts a fifth of the time points but only 5 % of the iterations, because each longer step needs more Newton iterations, and trtol 3 cuts 17 % of the iterations. The itl4 run did exactly the work of trtol 2 alone in 135 s against 104 s of CPU time, which is the spread that the shared machine gives.

## trtol 2 on whole staircases

trtol 2 was then tried on whole staircases (`set xtrtol=2` in the deck's control section, ahead of `run`). At typical without mismatch it read every code exactly, with 8.408 uW against 8.375 uW, in 76,736 iterations and 12,054 accepted and 3,315 rejected points, against 82,267, 14,856 and 4,570 for the deck as committed (457 s against 598 s of CPU time). But typical mismatch sample 1 stopped on 'timestep too small' at 32.7557 us and fast mismatch sample 2 at 44.2504 us, each a few nanoseconds after a rising clock edge, with the rsil segments of both preamplifiers beyond vmax in the failing iterations, as in the stops described above. A run that stops gives no figure, so trtol stays at 1. trtol 3 was timed on the cut deck only (17 % fewer iterations) and was not run whole.

## Whole staircases as committed

The CPU times below are of the ngspice process of each staircase, from `signoff sim signoff/whirladc.toml conv_stair --corner CORNER --samples 2` or from a rerun of its deck in the run folder with `rusage all`. The 1-minute load average of the 8-core machine during each run is given, since other runs shared it.

| staircase | CPU time | iterations | load average | codes |
|---|---|---|---|---|
| typical, no mismatch (rerun) | 598 s | 82,267 | 3.9 to 6.0 | exact |
| slow, no mismatch | 503 s | | 1.6 to 5.2 | exact |
| slow, sample 1 | 493 s | | 1.6 to 5.2 | within 1 LSB |
| slow, sample 2 | 443 s | | 1.3 to 5.1 | exact |
| fast, no mismatch | 410 s | | 1.5 to 5.9 | exact |
| fast, sample 1 | 406 s | | 1.5 to 5.9 | within 1 LSB |
| fast, sample 2 | 462 s | | 3.2 to 7.8 | within 1 LSB |
| fast, sample 2 (rerun) | 579 s | 81,746 | 1.5 to 6.2 | within 1 LSB |

The load average counts the staircases themselves, two at a time. Typical mismatch samples 1 and 2 were not run as committed. The agree bench's staircases are the decks without mismatch above, run beside the model's block runs. The two staircases that were counted took 82,267 and 81,746 iterations, so most of the spread in CPU time is the cost of an iteration on the shared machine, and none was timed with the machine to itself. The longest, typical without mismatch, took 598 s (10.0 min), above the 8 minutes. At 5.1 ms an iteration, the lowest cost seen (on the cut deck), its 82,267 iterations would take about 420 s (7.0 min), but that is an estimate, not a measurement. No change was found that keeps every run going, so the run time stays in signoff/pending.

## Step cap on the redrawn comparators

With the comparators redrawn (common-centroid bpre loads with dummies, equal latch input stacks, tcmp drawn A B B A), fast mismatch sample 1 stopped on 'timestep too small' at 51.75 us, at a rising clock edge in the tenth conversion, with the rsil segments of the idle bpre beyond vmax in the failing iterations (`signoff sim signoff/whirladc.toml conv_stair --corner fast --samples 2`). Its first nine codes were each 2 LSB high, within the conversion_corners limit. The other eight staircases of that round and agree's at typical ran through. A 20 ns step cap, as the trial sampling network had needed, stopped agree's staircase at fast at 8.25 us instead, so the cap stays at 50 ns. The deck now puts 1 aF on every node (`.options cshunt=1e-18`), the value with which an earlier stop had cleared. With it the seven staircases that CI runs (typical without mismatch, samples 1 and 2 at each corner) and agree's three read their codes to the end, typical mismatch sample 1 and fast sample 1 2 LSB high at worst. The fast staircase without mismatch, which no row runs, then stopped at 51.75 us instead, so the stops still move with any change of the deck and are not cured.

## Cause of the stops

The stops were traced on two cut decks. The first is the trial sampling network at slow without mismatch, cut at 15.8 us, which stops at 15.75 us on the clock's breakpoint where tracking starts in cycle 0 (J1). The second is the landed network at slow in mismatch sample 110002 (`--samples 2 --seed 11`) on the held-out staircase of the codes 216 215 432 431 72 646 1 599 504 503, cut at 13.5 us, which stops at 12.7631 us (J6). In J6 both ternary latches were in a slow regeneration 13 ns after the clock's rise, with accepted steps of 1.05, 1.41 and 1.65 ns. The next step, between 1.6 and 3.3 ns, failed to converge.

With `set ngdebug` both cut decks print 'non-convergence, node vdd is nan' for every later attempt. In J6 the rsil segments of both preamplifiers first report voltages beyond vmax (9.9e9 V), and a DC sweep of one segment showed its current saturating near 18 A above about 1e5 V, so its conductance vanishes and Newton runs away. ngspice 45 evaluates its OSDI devices (PSP103 and r3_cmc) at the last Newton iterate and gives them no prediction for a new time point, and after a rejected step the iteration restarts from that last iterate, because the build carries no predictor. Once one attempt has diverged, every smaller step therefore starts from NaN and fails, until the step falls below 5e-19 s and the run stops with 'cause unrecorded'. The J6 stop took 1,212 Newton iterations at its last time point, about twelve attempts of the 100 that ngspice allows each, where a healthy step of 1e-15 s converges in two or three. J1's cut deck stopped after 21,007 iterations in all, 1,313 of them at the last time point.

The stop is therefore the simulator's. The circuit was not changed for it, and it is listed in signoff/pending.

## Restart past a stop

benches/stair.py runs the staircase deck, and where ngspice stops it runs the whole deck again with a source on a node of its own whose corners fall every 0.5 ns from 10 ns before the stop to 20 ns after it, and at the same point of every later conversion, 5 us apart, where the same event comes again. ngspice takes a breakpoint at every corner, so the step through the event stays below about 0.2 ns, and the run up to the first window follows the stopped one exactly. A second stop adds its own windows, and a third restart is the last. A stop inside an earlier window fails the bench, and so does a run that prints no iteration count. The bench prints `restarts` and `newton_iterations`, the sum over every run of the total that `rusage totiter` gives. Note that ngspice's count of transient iterations counts a stopped run's iterations twice, so the figures here are totals. agree's staircase runs through the same function, and conv_held (`make held`) runs the held-out staircase.

| case | before | with the restart |
|---|---|---|
| J1 cut deck, trial network, slow, to 15.8 us | stopped at 15.75 us, 21,007 iterations | ran through, 21,200 iterations |
| J6, held-out staircase, slow sample 110002 | stopped at 12.7631 us, 17,132 iterations | one restart, 77,991 iterations in the second run, every code 1 LSB high, 6.705 uW |
| held-out staircase, slow sample 110001 | | ran through without a restart, 75,779 iterations |
| conv_stair, trial network of commit c33e834, slow without mismatch | stopped at 15.75 us | one restart, every code exact |
| the same, slow sample 1 | stopped at 6.0076 us | three restarts (6.0076, 15.75 and 41.2656 us), every code exact |
| the same, slow sample 2 | stopped at 15.75 us | one restart, every code exact |

The window changes only the step, so a run with windows reads what the same run without them reads. conv_stair at typical without mismatch on the landed network, run once as it stands and once with windows from the start at 12.7631, 15.75, 21.76 and 30.75 us (`stair.py --windows-us`, in the bench's first form, whose windows reached 30 ns either side), read every code exactly both times, with 8.37852 against 8.37854 uW (reference 0.553651 against 0.553687 uW), in 82,147 against 86,125 Newton iterations, so each window costs about 1,000 iterations. The run without windows took exactly the 82,147 iterations of the review, so the staircase that doesn't stop is no slower.

The trial network stops at the same two events of every conversion (the clock's rise in cycle 0, and 7.6 ns after samp falls, where tsd crosses the threshold of the trk gate and of the kick inverter), so its windows repeat 5 us apart. Its staircases cost about 2.5 times the iterations of one run in sample 1 (three restarts) and 1.5 times with one restart, so a network that stops this often needs its edges made gentler as well, for run time. The trial rows come from `signoff sim signoff/whirladc.toml conv_stair --corner slow --samples 2` on commit c33e834 with this bench.

These figures come from `make held` on the landed network (`signoff sim signoff/whirladc.toml conv_held --corner slow --samples 2 --seed 11`) and from the cut decks run alone.

## Fresh slow dies

Six mismatch dies that no run had seen were converted at slow with the landed network and the restart (`make dies`, `signoff sim signoff/whirladc.toml conv_stair --corner slow --samples 2 --seed S` for S of 21, 22 and 23, commit 5f4da07). Three of the six stopped at least once, and all six ran through.

| die | stops | restarts | worst code error | Newton iterations, all runs |
|---|---|---|---|---|
| 210001 | | 0 | 0 | 75,135 |
| 210002 | 21.2680 us | 1 | 0 | 109,370 |
| 220001 | | 0 | 0 | 76,900 |
| 220002 | 21.75 and 47.7675 us | 2 | 1 | 179,383 |
| 230001 | | 0 | 1 | 75,945 |
| 230002 | 47.7686 us | 1 | 1 | 145,373 |
| no mismatch | | 0 | 0 | 78,701 |

The runs without mismatch of seeds 22 and 23 repeat that of seed 21, so they were stopped early. In the same round `make held` ran the J6 case again: sample 110002 stopped at 12.7631 us after 17,135 iterations and read every code within 1 LSB after one restart (98,475 iterations in all), and sample 110001 ran through in 75,782.

A restart costs the iterations of the stopped run up to its stop, and about 1,000 for each window. Half of the fresh slow dies stopped, so a slow staircase takes about 1.5 times the iterations of one run on average.
