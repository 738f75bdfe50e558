# whirladc datasheet

whirladc is a 648-level (9.3-bit), 200 kS/s successive-approximation ADC for the housekeeping channel of a power-management chip on IHP SG13G2. It digitises rail voltages and sensed currents from a differential input of 2 V peak to peak for under 12 uW. Its search is hybrid: two low-power comparators decide four ternary steps of widths 216, 72, 24 and 8 LSB, then one low-noise comparator decides five binary steps while the ternary pair is clock-gated off. The binary tail spans 32 levels where the ternary residue needs 8, so every ternary decision has 12 LSB (37 mV at the input) of over-range. The sequencer removes it digitally, which is what lets the ternary comparators be small and their offsets untrimmed.

## Block diagram

```
 vinp, vinn ─┬─> bootsw x4 ──> DAC A (P, N halves) ── top A ──┬─> TCMP1 ──────────── d1 ─┐
             │                                               └─> bpre ─> blatch ─── db ─┤
             └──────────────> DAC B (P, N halves) ── top B ────> TCMP2 ──────────── d2 ─┤
 vref ──────> vxgen ── vx ──> sampctl (top-plate switches, ordered sampling phases)      │
 clk ───────> cmpgate ── clk_t, clk_b, pre_en                                            │
 ibias ─────> bpre mirror                                                                │
                 ^  samp, en_t, en_b, en_p, DAC A (22 bits), DAC B (16 bits)             │
                 └────────────── sequencer (whirladc_seq) <──────────────────────────────┘
```

DAC A serves the upper ternary comparator (TCMP1) and the binary comparator (bpre and blatch, together BCMP). DAC B serves the lower ternary comparator (TCMP2). Both DACs sample the input on their bottom plates through bootstrapped switches while their top plates sit at VX = VREF/2.

## Pins

The analog core (whirladc_core) and the sequencer (whirladc_seq) are delivered as two blocks. The sequencer's cells drive the core's control pins directly.

| pin | block | direction | function |
|---|---|---|---|
| vinp, vinn | core | in | differential input, 0 to 1 V each around a 0.5 V common mode |
| vref | core | in | 1.0 V reference |
| ibias | core | in | 0.5 uA bias current, drawn out of the pin |
| clk | core, sequencer | in | 2 MHz clock, 50 % duty |
| vdd, vss | core | supply | analog supply, 1.08 to 1.32 V |
| samp, en_t, en_b, en_p | sequencer to core | | sampling phase and the enables of TCMP1/TCMP2, BCMP and the preamplifier |
| at0..at15, ab0..ab5 | sequencer to core | | DAC A's ternary quarters and binary bits (B1d, B1, B2, B4, B8, B16) |
| bt0..bt15 | sequencer to core | | DAC B's ternary quarters |
| d1, d2, db | core to sequencer | | decisions of TCMP1, TCMP2 and BCMP |
| rst_n | sequencer | in | asynchronous reset, low active |
| code[9:0] | sequencer | out | output code, 0 to 647 |
| valid | sequencer | out | code valid |
| vdd_dig | sequencer | supply | logic supply of sg13g2_stdcell |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| VREF | | 1.0 | | V |
| input common mode | | 0.5 | | V |
| input source impedance, each pin | | | 1 | kohm |
| differential full scale | -1.0 | | 1.0 | V |
| clock | | 2 | | MHz |
| IBIAS | | 0.5 | | uA |

The reference, clock and bias come from outside through a source impedance (50 ohm for VREF and the clock in the staircase bench). The converter benches (conv_stair, dac_match, samp_offset) drive each input pin through 1 kohm, and no higher source impedance was run. Each pin charges the bottom plates of two DAC halves in the one sampling cycle, so buffer a source above 1 kohm. The sign-off corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C), and doc/crossings.md gives each block's shortest bench at the crossings of these ranges.

## Timing

A conversion takes ten clock cycles, 5 us. The sequencer changes its outputs on the falling edge. The DACs settle while the clock is low, and the enabled comparators decide while it is high.

| cycle | what happens |
|---|---|
| 0 | samp is high: both DACs track the input, and the held capacitors take their start states |
| 1 to 4 | samp falls at the start of cycle 1 and the input is held, then TCMP1 and TCMP2 decide one ternary step each cycle |
| 5 to 9 | the preamplifier is on, and BCMP decides the binary steps of 16, 8, 4, 2 and 1 LSB |
| 0 of the next conversion | code[9:0] holds the result, and valid is high |

After the supplies rise, hold rst_n low for ten clock cycles, during which VX settles within 10 mV of VREF/2. In reset, samp and every comparator enable are low. The first conversion starts at the first falling edge after rst_n rises, and it is valid.

## Transfer function

With x = (vinp - vinn)/LSB and LSB = 2 V/648 = 3.086 mV, an ideal whirladc gives code = floor(x + 324), clamped to 0 and 647. Inputs beyond full scale give 0 or 647.

The converter's offset is set by BCMP, because the ternary comparators' offsets fall within the over-range. It is untrimmed. The gain is set by VREF, since the input and the DAC steps share one capacitor array.

The model's figures below are from the CI run of commit 660ada2.

| figure | typical | slow | fast | from |
|---|---|---|---|---|
| BCMP offset without mismatch | -0.02 mV (-0.01 LSB) | -0.06 mV (-0.02 LSB) | -0.14 mV (-0.05 LSB) | bcmp_offset, extracted |
| converter offset of the model's die | 1.18 LSB | 1.16 LSB | 1.21 LSB | model, BCMP mismatch seed 103 (3.6 mV at typical) |
| gain error of the model's die | 0.13 LSB | 0.09 LSB | 0.50 LSB | model, end points of a noiseless ramp |

The BCMP offset spread is 2.67 mV (sigma of 10 trim searches with mismatch at fast, from `make yield`), about 0.9 LSB at the input, so expect the converter's offset within about 2.6 LSB (3 sigma). On the redrawn comparators the model's die (BCMP mismatch seed 103) drew 3.6 to 4.2 mV, about 1.2 LSB of converter offset. The staircase on transistors shows offsets of the same size: its mismatch samples read most codes one or two high. The spread of 2.67 mV was measured on the earlier comparators and was not rerun.

## Results

The table below gives every row of the specification and of this project's design review, with its limit, the figure at each corner and the run that made it. Figures marked model come from the Python model of the converter (model/), whose parameters are taken from block runs at the same corner. Transistor figures come from ngspice with every analog block as transistors, where the comparators (tcmp, bpre, blatch, cmpgate) are their extracted netlists and the other blocks their schematics with estimated wire loads.

<!-- results: generated by tools/datasheet_table.py; edit the generator, not this table -->

From the CI run of commit 660ada2. A blank corner has no run of that row there; rows with mismatch samples give the statistic over the samples in the last column only.

| Row | Limit | typical | slow | fast | Worst, as signoff gives it | Source | Bench |
|---|---|---|---|---|---|---|---|
| power | at most 12 uW | 8.37852 |  |  | 8.37852 uW (at most 12) at typical (met) | transistors with extracted comparators | conv_stair |
| power_stretch (stretch) | at most 6 uW | 8.37852 |  |  | 8.37852 uW (at most 6) at typical (missed) | stretch goal | conv_stair |
| binary_decision | at most 50 ns |  | 3.61666 |  | 3.61666 ns (at most 50) at slow (met) | extracted | bcmp_delay |
| ternary_offset | at most 10 mV |  |  |  | 4.481483 mV (at most 10) at fast, sigma of 30 samples; 3 values from 3.8738 to 4.4815 (met) | mismatch | tcmp_offset |
| binary_noise | at most 0.5 mV rms | 0.204883 | 0.170306 | 0.264891 | 0.264891 mV rms (at most 0.5) at fast temp=85; 3 values from 0.17031 to 0.26489 (met) | extracted | bcmp_noise |
| ternary_energy | at most 150 fJ | 95.9874 |  |  | 95.9874 fJ (at most 150) at typical (met) | extracted | tcmp_energy |
| sndr | at least 54 dB | 56.555 | 56.721 | 56.173 | 56.173 dB (at least 54) at fast; 3 values from 56.173 to 56.721 (met) | model | model |
| sndr_stretch (stretch) | at least 55.5 dB | 56.555 | 56.721 | 56.173 | 56.173 dB (at least 55.5) at fast; 3 values from 56.173 to 56.721 (met) | stretch goal | model |
| offset_tolerance | at most 1 dB | 0.072 | 0.036 | 0.042 | 0.072 dB (at most 1) at typical; 3 values from 0.036 to 0.072 (met) | model | model |
| conversion_typical | at most 1 LSB | 0 |  |  | 0 LSB (at most 1) at typical (met) | transistors with the sequencer co-simulated | conv_stair |
| conversion_corners | at most 4 LSB |  |  |  | 2 LSB (at most 4) at typical sample 1; 6 values from 1 to 2 (met) | transistors with the sequencer co-simulated | conv_stair |
| model_agreement | at most 1 LSB | 0 | 1 | 1 | 1 LSB (at most 1) at slow; 3 values from 0 to 1 (met) | model against transistors | agree |
| sequencer_bench | at most 0 | 0 |  |  | 0 (at most 0) at typical (met) | self-checking bench around the converter model | seq_tb |
| sequencer_reset | at most 0 | 0 |  |  | 0 (at most 0) at typical (met) | outputs still unknown after reset in Icarus | seq_tb |
| sequencer_route | at most 0 | 0 |  |  | 0 (at most 0) at typical (met) | detailed-routing violations of the sequencer in the kit's stock OpenROAD flow | seq_flow |
| sequencer_setup | at least 0 ns | 3.6105 |  |  | 3.6105 ns (at least 0) at typical (met) | worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | seq_flow |
| sequencer_hold | at least 0 ns | 0.1286 |  |  | 0.1286 ns (at least 0) at typical (met) | worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | seq_flow |
| review_agree_edges | at most 0 codes | 0 | 0 | 0 | 0 codes (at most 0) at typical; 3 values from 0 to 0 (met) | model against transistors, no mismatch or noise | agree |
| review_dac_weights | at most 0.05 LSB | 0.0018 | 0.0050 | 0.0038 | 0.005 LSB (at most 0.05) at slow; 3 values from 0.0018 to 0.005 (met) | schematic netlist | dac_weights |
| review_dac_match | at most 0.2 LSB | 0.00681329 | 0.001768 | 0.0924201 | 0.0924201 LSB (at most 0.2) at fast; 3 values from 0.001768 to 0.09242 (met) | transistors | dac_match |
| review_ternary_settling | at most 0.3 LSB |  | 0.0127453 |  | 0.0127453 LSB (at most 0.3) at slow (met) | transistors | dac_match |
| review_top_to_switch | at least 2 ns |  | 3.6766 | 3.3584 | 3.3584 ns (at least 2) at fast; 2 values from 3.3584 to 3.6766 (met) | transistors | sampctl_edges |
| review_switch_to_driver | at least 0 ns |  | 0.5973 | 0.5015 | 0.5015 ns (at least 0) at fast; 2 values from 0.5015 to 0.5973 (met) | transistors | sampctl_edges |
| review_driver_to_switch | at least 0 ns |  | 0.74721 | 0.41067 | 0.41067 ns (at least 0) at fast; 2 values from 0.41067 to 0.74721 (met) | transistors | sampctl_edges |
| review_switch_to_top | at least 0 ns |  | 0.32409 | 0.19137 | 0.19137 ns (at least 0) at fast; 2 values from 0.19137 to 0.32409 (met) | transistors | sampctl_edges |
| review_top_leakage | at most 0.25 LSB | 0.00293999 | 0.00271309 | 0.0313083 | 0.0313083 LSB (at most 0.25) at fast; 3 values from 0.0027131 to 0.031308 (met) | transistors | sampctl_leak |
| review_preamp_memory | at most 0.1 LSB | 0.00511863 | 0.0045851 | 0.00517347 | 0.00517347 LSB (at most 0.1) at fast; 3 values from 0.0045851 to 0.0051735 (met) | transistors | bpre_memory |
| review_bcmp_offset | at most 0.5 mV | 0.0195312 | 0.0585938 | 0.136719 | 0.136719 mV (at most 0.5) at fast; 3 values from 0.019531 to 0.13672 (met) | extracted | bcmp_offset |
| review_tcmp_noise | at most 0.6 mV rms | 0.386767 | 0.258414 | 0.522218 | 0.522218 mV rms (at most 0.6) at fast; 3 values from 0.25841 to 0.52222 (met) | extracted | tcmp_noise |
| bootsw_ron | at most 500 ohm |  | 418.219 |  | 418.219 ohm (at most 500) at slow (met) | transistors | bootsw_ron |
| bootsw_thd | at most -70 dBc | -105.209 | -97.8961 | -84.9644 | -84.9644 dBc (at most -70) at fast; 3 values from -105.21 to -84.964 (met) | transistors | bootsw_thd |
| dac_driver_settling | at most 0.1 LSB |  | 0.0003888 |  | 0.0003888 LSB (at most 0.1) at slow (met) | transistors | dacdrv_settle |
| vx_settling | at most 10 mV | 1.0518 | 2.2238 | 5.2788 | 5.2788 mV (at most 10) at fast; 3 values from 1.0518 to 5.2788 (met) | transistors | vxgen_settle |
| review_sampling_stress | at most 1.32 V | 1.5390 | 1.4528 | 1.6542 | 1.6542 V (at most 1.32) at fast; 3 values from 1.4528 to 1.6542, 3 outside (missed) | transistors | sampling_stress |
| review_sampctl_stress | at most 1.32 V | 1.63786 | 1.52456 | 1.75157 | 1.75157 V (at most 1.32) at fast; 3 values from 1.5246 to 1.7516, 3 outside (missed) | transistors | sampctl_stress |

<!-- end of results -->

ternary_energy (tcmp_energy) holds with the same decision every cycle: the bench holds +10 mV at the input, so TCMP's output latch and its load never switch. Decisions that alternate, as in a conversion, take more, because the output latch switches.

The model replays the search on each sampled input with the corner's capacitances from the netlist (every unit with its own draw of the kit's 1 %/sqrt(area) sigma, seed 104), the offsets of TCMP1, TCMP2 and BCMP from trim searches with fixed mismatch seeds (101, 102 and 103) and their common-mode slopes, BCMP's offset a cycle after a 0 and after a 1 (bcmp_history, for the second and later binary trials), their noise from .noise estimates, their decision times, the drivers' settling residue, the preamplifier's memory, the sampling network's distortion from a -1 dBFS sine at 100 kHz and the step and drift that it leaves on each top plate (samp_offset). The bench prints where each parameter came from. The noise of a clocked comparator is an estimate from .noise, since ngspice has no periodic noise analysis. The agree bench checks the model against the transistors: at each corner it runs a staircase on transistors with the co-simulated sequencer and the model on the same ten inputs with that corner's parameters, without mismatch or noise. The inputs sit 0.1 and 0.3 LSB either side of TCMP1's first threshold and 0.3 LSB either side of the binary carry from code 319 to 320 and of both ends, so a model error above 0.3 LSB changes a code. The row model_agreement reads 1 LSB, its limit, at every corner, because the inputs 0.1 LSB from an edge change a code wherever the model and the transistors differ by more than 0.1 LSB. That is the design of the bench, and review_agree_edges, which counts only the inputs 0.3 LSB from their edge, carries the comparison. The code at that threshold is set by a binary trial, because the over-range removes TCMP1's decision there. In the CI run of ddb1561 the transistors read 428 where the model read 427 for the input 0.1 LSB below it, because BCMP's offset moves by 0.34 mV at typical and 0.41 mV at fast after a 0 (doc/notes/model-sampling-offset.md), which the model now includes.

tools/plots.py (`make plots`) draws the plots below from the model runs of the same CI run, at the corner with the lowest SNDR, and the yield plot from `make yield`. tools/datasheet_table.py writes the table above.

### Spectrum

![Spectrum at -1 dBFS](spectrum.png)

The spectrum is the model's 4096 conversions of a 98.97 kHz sine at -1 dBFS at the fast corner, where SNDR is lowest (56.17 dB, ENOB 9.04, in the CI run of commit 660ada2). The largest spur, at 97 kHz, is the third harmonic of the sampling network folded back.

### Linearity

![DNL and INL](linearity.png)

DNL and INL are measured from a noiseless ramp of 64 conversions per LSB on the model's die at the fast corner, with INL against the end-point line. In the CI run of commit 660ada2 DNL stays within 0.16 LSB and INL within 0.30 LSB at every corner (both worst at fast), and no code is missing. They carry the capacitor mismatch of the die (seed 104) and the drivers' settling residue, but no noise.

### SNDR against input level

![SNDR against input level](sndr_level.png)

The model's die at fast, with the -1 dBFS record's noise seed. At 0 dBFS the sine clips, because the die's offset moves it past an end of the range. Below about -50 dBFS the signal is under a few LSB, and quantisation harmonics dominate.

### Offset tolerance against a conventional radix-3 SAR

![Offset test](offset_peer.png)

The peer is a conventional radix-3 SAR of 729 levels (six ternary steps, two comparators deciding every step, no over-range), replayed by the same code with the same capacitance per half in ideal ratios and the same comparator offsets, with BCMP's noise. Without the offset test it reaches only about 50 dB, because the ternary comparators' random offsets (a few mV) already bend its transfer curve. With the ternary offsets at +30 mV and -30 mV from BCMP, whirladc loses at most 0.07 dB (typical, CI run of commit 660ada2) while the peer falls to 29.3 dB at every corner. whirladc holds until the offsets exceed its over-range of about 35 mV at the comparator.

## Power

The power row covers the analog supply, the reference and the bias current at 200 kS/s, 1.2 V, 27 C and typical, with the sequencer excluded. The staircase measures the supplies as a whole, and the split of the analog supply comes from block runs at typical. The staircase's figures (analog supply, reference, IBIAS and total) are from the CI run of commit 660ada2, which printed the same 8.37852 uW as the CI run of commit 0bbf930, and the shares of the analog supply are from block runs of the run of 0bbf930. The bench counts IBIAS at VDD on top of a supply current that already carries the mirror's 0.5 uA, which the preamplifier issue corrects.

| part | power | from |
|---|---|---|
| analog supply (vdd), every block | 7.22 uW | conv_stair |
| of which bpre and blatch, enabled in 5 of 10 cycles | 6.26 uW | bpre_memory: 12.52 uW while enabled, with the mirror's 0.5 uA |
| of which TCMP1 and TCMP2 | 0.15 uW | tcmp_energy: 92.8 fJ a decision with the same decision every cycle, 8 decisions a conversion; decisions that alternate, as in a conversion, take more, because the output latch switches |
| of which the drivers, switch gates, sampctl, vxgen, cmpgate, control inverters and leakage | 0.81 uW | the difference |
| reference (DAC switching) | 0.55 uW | conv_stair |
| IBIAS at VDD, counted by the bench | 0.60 uW | conv_stair |
| total | 8.38 uW | power |

The preamplifier's tail is three quarters of the total, so the 6 uW stretch goal needs a smaller tail, which the preamplifier's memory and noise rows bound.

## Monte Carlo yield

`make yield` replays 1,000 dies at the fast corner, where the model's SNDR is lowest. Each die draws every capacitor unit from the kit's sigma and the offsets of TCMP1, TCMP2 and BCMP from the spread of trim searches with fixed mismatch seeds (30 seeds of tcmp_offset gave 4.42 mV, 10 seeds of bcmp_offset 2.67 mV), added to the corner's systematic offsets. A die passes when its SNDR is at least 54 dB and the offset test costs it at most 1 dB.

| dies | passed | yield | 95 % lower bound | SNDR, lowest | SNDR, median | offset test, largest drop |
|---|---|---|---|---|---|---|
| 1,000 | 1,000 | 100 % | 99.7 % | 55.70 dB | 56.41 dB | 0.20 dB |

These figures come from `make yield`, run on a working tree whose cells and converter replay are those of commit 0bbf930, the commit of the CI run below. It took 16.7 minutes on two cores.

![SNDR over 1,000 dies](yield.png)

## Drawn comparators

The comparators and their clock gating are drawn by layout/comparators.py with the kit's PCells, with common-centroid input pairs and dummies, and every row on them is judged on their extracted netlists.

| tcmp | blatch | cmpgate | bpre |
|---|---|---|---|
| ![tcmp](layout_tcmp.png) | ![blatch](layout_blatch.png) | ![cmpgate](layout_cmpgate.png) | ![bpre](layout_bpre.png) |

## Known limits

- The sampling logic stresses its own devices beyond the supply range. sampctl_stress reads 1.75 V at fast against 1.32 V, 1.50 V of it from the kicked gate rail of the open top-plate switches and the rest from edge overshoots of the phase logic. The row review_sampctl_stress is open in signoff/pending. sampling_stress finds devices of the sampling network holding more than 1.32 V for longer than 1 ns at every corner (1.65 V at fast), where the top-plate switches meet a full-scale step between samples. A two-step sampling start brought this to within a few millivolts of 1.32 V, but none of its forms ran every other testbench of the network, so it was not adopted, and review_sampling_stress is open too.
- The staircase on transistors takes more than 8 minutes of one core at every corner, which is open in signoff/pending. ngspice can stop it on 'timestep too small', because its OSDI devices restart a rejected step from the diverged iterate, and the bench then reruns it with a finer step around the stop (signoff/pending, stair_restarts). Half of the fresh slow dies tried needed a restart, which costs up to about twice the run time.
- The model leaves out the comparators' input capacitance and the wiring on the top plates (under 2 % of a half), so it understates the comparator errors at the input by up to 2 %. It also leaves out the ripple of VX and VREF, the top-plate switches' leakage, any mismatch of the two halves' sampling distortion and the memory of TCMP1 and TCMP2. The sampling network's step is at most 0.001 LSB between the halves of a DAC, and the comparators' kickback into the floating top plates reverses within the cycle. On the agree staircase the transistors' top plates sit up to 0.21 mV above the model inside the range, and at fast the model's cubic sampling term, extrapolated from -1 dBFS, overstates the ends of the range by about 0.35 mV. BCMP's offset in the first binary trial, after four gated cycles, is taken from bcmp_offset and was not measured in the converter.
- Settling is modelled as one residue fraction for every bottom plate, taken from the largest capacitor's driver, and the preamplifier's memory as one fraction of the previous input, taken from an 8-LSB step.
- Comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis.
