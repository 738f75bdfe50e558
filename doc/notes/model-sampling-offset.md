# What sampling adds, and the binary comparator's memory

## Failure

On the agree staircase the transistors read 428 for the input 103.9 LSB at typical and fast, where the model read 427, and at fast they read 1 for -323.3 LSB, where the model read 0 (`signoff sim signoff/whirladc.toml agree --corner C`, commit deac00d). The 0 at fast leaves review_agree_edges open there. The model had no term for what the sampling network leaves on the top plates, so that was measured first.

## Sampling network

samp_offset converts a zero input once, with a start pattern whose sampled plates go as far up as down, and reads both DACs' top plates 1 ns before samp falls and 200 ns after it, once every bottom plate is driven. The step between the two is what the top-plate switches (charge injection and clock feedthrough) and the drivers leave behind. The drift is taken from there to the end of cycle 9. The model adds both to each top plate (model/blocks.py sampling_errors), with the decision's cycle count for the drift.

| corner | differential step, A and B (mV) | common-mode step, A and B (mV) | differential drift (mV a cycle) | common-mode drift (mV a cycle) |
|---|---|---|---|---|
| typical | -0.0014, -0.0006 | -0.74, -0.72 | -0.0001 | -0.031 |
| slow | +0.0001, +0.0002 | -0.53, -0.53 | below 0.0001 | -0.025 |
| fast | -0.0031, -0.0032 | -0.99, -0.99 | +0.0005 | -0.022 |

These are `signoff sim signoff/whirladc.toml samp_offset --corner C` runs on commit deac00d. The differential step is at most 0.001 LSB, because both halves of a DAC see the same switches. The common-mode step acts only through the ternary comparators' common-mode slope, which is zero within the trim search's 0.08 mV at typical and fast. Sampling itself is therefore not the cause.

## Trace

tools/trace_tops.py reruns agree's staircase, cut to the first five or six inputs, and compares the differential top-plate voltage 2 ns before each decision with the model's charge balance (with the model's sampling distortion, `--k2 --k3` from the same agree run). The runs were on the agree folders of commit deac00d, fast with the inputs 104.1, -323.3, 322.7, -4.3 and 103.9 (it stopped on 'timestep too small' at 26.255 us, in the fifth conversion, so four were read) and typical with 104.1, -323.3, 322.7, -4.3, 103.9 and -322.7.

The top plates agree with the model, apart from a gain of 0.982 at fast and 0.983 at typical, which is the top-plate load that the model leaves out and which doesn't move an edge. Beyond that gain, the transistors' top plates sit 0.07 to 0.21 mV above the model at cycle 9 of the inputs inside the range, at both corners. At the bottom and top ends the difference is -0.20 and +0.51 mV at fast, and +0.19 and +0.09 mV at typical. The fast ends differ in sign, which fits the model's cubic sampling term (k3 = -2.3e-3 /V² at fast, fitted by bootsw_thd at -1 dBFS) being extrapolated to full scale. None of these exceeds 0.18 LSB. The decisions near a threshold were:

| corner | input (LSB) | trial | transistors (mV) | model (mV) | decision |
|---|---|---|---|---|---|
| fast | -323.3 | cycle 9, after a 0 | -0.540 | -0.348 | 1 |
| fast | 322.7 | cycle 9, after a 1 | -0.932 | -1.464 | 0 |
| typical | -323.3 | cycle 9, after a 0 | -0.653 | -0.861 | 0 |
| typical | 103.9 | cycle 7, after a 0 | -0.247 | -0.299 | 1 |

Kickback leaves nothing behind. TCMP1 moves the floating top plates by about 0.34 % of their difference while it evaluates (+4.3 mV on -1247 mV at the bottom end), and the top plates before the next decision fit the model without that move, so it reverses when TCMP1 resets. The binary latch pulls the top plates towards the preamplifier's zero for about 1.5 ns, and they return within 0.002 mV.

The decisions did not follow the static offsets. At fast the binary comparator decided 1 on -0.540 mV after a 0, and 0 on -0.932 mV after a 1, where bcmp_offset gives -0.137 mV. At typical it decided 1 on -0.247 mV after a 0, where bcmp_offset gives -0.020 mV. The binary latch has a memory of its previous decision, which bcmp_offset cannot see, because it decides once from rest.

## Fix

bcmp_history runs bcmp_offset's circuit for two decisions. The first is forced by a 20 mV input of either sign, the input then steps to the trial level, and a trim search finds the threshold of the second decision.

| corner | bcmp_offset (mV) | after a 0 (mV) | after a 1 (mV) |
|---|---|---|---|
| typical | -0.020 | -0.359 | -0.078 |
| fast | -0.137 | -0.547 | -0.203 |
| slow | -0.059 | -0.234 | -0.078 |

At typical and fast the figures after a 1 are `signoff sim signoff/whirladc.toml bcmp_history --corner C` runs, and those after a 0 are the same decks rerun by hand with vfirst=-20m, on the bench as committed in 6c886df. bcmp_offset's figures at typical and fast are from the agree runs above. The slow row comes from the block runs of agree at slow on 6c886df. A previous 0 lowers the threshold by 0.18 to 0.41 mV (0.06 to 0.14 LSB at the top plates), and a previous 1 by at most 0.07 mV.

The model now takes both figures from bcmp_history on its own die (model/blocks.py, runs binary_after_0 and binary_after_1) and uses them for the binary trials in cycles 6 to 9. The first trial, in cycle 5, keeps bcmp_offset's figure, because the latch has then been gated off since the previous conversion.

## Result

With the model of commit 6c886df, agree at fast (`signoff sim signoff/whirladc.toml agree --corner fast`) read codes_differ_far = 0, so review_agree_edges is met there. The model now reads 1 for -323.3 LSB, as the transistors do. One code still differs, 427 in the model against 428 on transistors for 103.9 LSB, 0.1 LSB from its edge. At typical on 6c886df agree read codes_differ = 0, so the model and the transistors now read every one of the ten codes alike there, 428 for 103.9 LSB included. Agree at slow on 6c886df also read codes_differ_far = 0, with the same one code differing for 103.9 LSB.

## Search range on a mismatch die

The first CI run with bcmp_history (commit 2419f0b) failed the model at fast: on the model's die (BCMP mismatch seed 103) the threshold after a 0 lay outside the search's +-4 mV, because that die's offset alone is about 4 mV at fast, and the bench stopped as it should. The search now spans +-16 mV in ten steps, to the same 0.031 mV, which covers six sigma of the 2.67 mV spread with the memory on top. The failed deck, rerun with the wider search, found 4.109 mV after a 0.

## Still open

- For 103.9 LSB, 0.1 LSB below TCMP1's first threshold, the model reads 427 and the transistors 428 at fast and slow.
- The first binary trial's offset after four idle cycles was not measured. It sets the edge at -4 LSB (the carry from 319 to 320).
- TCMP1's decisions also depart from tcmp_offset (-0.195 mV at typical). For 103.9 LSB at typical it decided 1 on -0.308 mV in the five-input trace and 0 on the same top-plate voltage (to 0.001 mV) in the six-input trace, whose next input steps 100 ns before that decision. Whether that step reaches the comparator or the transient's tolerance decides it was not traced. The over-range removes such a decision, so it moves no code, but it chooses which binary trial sets the edge, and so which of the two offsets above applies. The six-input trace, whose inputs match agree's through that conversion, read 428 as agree did.
- The model's cubic sampling term overstates the ends of the range at fast by about 0.35 mV of top-plate difference (0.12 LSB).
