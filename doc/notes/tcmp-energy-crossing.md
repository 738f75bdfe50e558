# Ternary comparator energy at the fast, hot crossing

tcmp integrates the input pair's current on sn and sp, and the winning latch node swings to vdd in every decision. Its energy is therefore set by the capacitance on sn, sp and the winning latch node, and it grows with the square of the supply.

## Failure

The crossings (see the Crossings table) gave tcmp_energy 171.05 fJ at ff_wcs_1v32_85c (ff, 1.32 V, 85 C, res and cap wcs), against the 150 fJ that ternary_energy allows at typical. At typical the same layout read 115.4 fJ.

## Cause

A scratch copy of the crossing deck, run in its signoff folder, split the supply charge by clock phase. The clock-high phase took 139.4 fJ and the reset phase 31.7 fJ. In the clock-high phase sn, sp and the winning latch node all end at vdd, and each carried one 12.2 fF cap_cmim (13.4 fF at cap wcs) besides its wiring (sn 6.7 fF, sp 6.7 fF, on and op 9.1 fF each). At the end of the clock-high phase 18.5 nA still flows from vdd, about 6 fJ over the phase. The reset phase, which recharges ckb, was not split further.

On and op carried 12.2 fF each only to hold the cross-coupled pair off while the input pair integrates. They cost about 30 fJ at the crossing. Removing them shortens the integration, which raises the noise estimate, so the tail was made weaker to restore it.

## Sweep on the extracted netlist

Before any layout change, the extracted netlist of the old layout was edited in scratch copies of the signoff decks (crossing energy, typical energy, tcmp_noise at each corner), with the wiring left as it was. The table gives the results, noise first and the integration window after it.

| change | crossing | typical | noise, fast | noise, slow | noise, typical |
|---|---|---|---|---|---|
| none | 171.1 fJ | 115.4 fJ | 0.516 mV, 2.84 ns | 0.267 mV, 15.0 ns | 0.390 mV, 5.46 ns |
| Con, Cop 2.0 um square | 156.0 fJ | 104.3 fJ | 0.534 mV, 2.62 ns | 0.279 mV, 13.4 ns | 0.401 mV, 5.08 ns |
| Con, Cop 1.2 um square | 146.2 fJ | 97.1 fJ | 0.549 mV, 2.46 ns | 0.288 mV, 12.3 ns | 0.417 mV, 4.81 ns |
| no Con, Cop | 140.7 fJ | 93.0 fJ | 0.559 mV, 2.36 ns | 0.294 mV, 11.6 ns | 0.422 mV, 4.66 ns |
| Csn, Csp 2.4 um square | 160.1 fJ | 107.2 fJ | 0.549 mV, 2.49 ns | 0.280 mV, 13.2 ns | 0.420 mV, 4.75 ns |
| no Con, Cop, tail l = 0.8 um | 141.8 fJ | 94.1 fJ | 0.528 mV, 3.35 ns | 0.281 mV, 14.9 ns | 0.392 mV, 6.51 ns |
| no Con, Cop, tail l = 1.0 um | 142.7 fJ | 95.0 fJ | 0.514 mV, 4.03 ns | not measured | 0.384 mV, 7.71 ns |
| no Con, Cop, reset l = 0.2 um | 142.7 fJ | 93.8 fJ | 0.556 mV, 2.37 ns | 0.293 mV, 11.7 ns | 0.393 mV, 4.69 ns |

Shrinking sn and sp costs more noise for each femtojoule than removing Con and Cop, because their capacitance sets the charge that the pair integrates. Longer reset switches save leakage but add more to ckb than they save. With the tail at 1.0 um the slow window does not end before the bench's 40 ns transient does, so the tail must stay shorter than that.

## Fix

Con and Cop are removed, and the tail is 0.8 um long instead of 0.5 um. The input pair, the latch NMOS pair and Csn and Csp keep their sizes, because tcmp_noise copies the input device and the latch NMOS into its replicas. The layout keeps the mirrored floorplan and the common-centroid input pair. Only the tail devices grow and the two outer capacitors are gone.

Each attempt was drawn with `make layout` and run with the commands below, each `signoff sim` in its own `--out` folder:

- `signoff run signoff/comparators.toml -j 2 -v --out FOLDER`
- `signoff sim build/crossings/crossings.toml tcmp_energy --corner ff_wcs_1v32_85c --out FOLDER`
- `signoff sim signoff/whirladc.toml tcmp_energy --corner typical --out FOLDER`
- `signoff sim signoff/whirladc.toml tcmp_noise --corner CORNER --out FOLDER`
- `signoff sim signoff/whirladc.toml tcmp_offset --corner CORNER --samples 30 -j 2 --out FOLDER`

| figure | corner | before | attempt 1 (kept) | attempt 2 |
|---|---|---|---|---|
| change | | | no Con, Cop, tail l = 0.8 um | no Con, Cop, tail l = 0.7 um |
| tcmp_energy | ff_wcs_1v32_85c | 171.05 fJ | 140.10 fJ | 139.53 fJ |
| tcmp_energy | typical | 115.41 fJ | 92.84 fJ | 92.31 fJ |
| tcmp_offset, sigma of 30 samples | typical | 3.72 mV | 4.49 mV | 5.17 mV |
| tcmp_offset, sigma of 30 samples | slow | 3.46 mV | 4.51 mV | 4.98 mV |
| tcmp_offset, sigma of 30 samples | fast | 4.16 mV | 4.52 mV | 5.46 mV |
| tcmp_offset, no mismatch | typical | -0.20 mV | -0.20 mV | -0.20 mV |
| tcmp_noise | typical | 0.390 mV | 0.436 mV | 0.403 mV |
| tcmp_noise | slow | 0.267 mV | 0.263 mV | 0.288 mV |
| tcmp_noise | fast | 0.516 mV | 0.531 mV | 0.538 mV |
| noise window | slow | 15.0 ns | 17.8 ns | 13.4 ns |
| tcmp wiring | | 43.0 fF | 41.4 fF | 41.1 fF |
| tcmp area | | 512 um2 | 525 um2 | 521 um2 |
| comparators configuration | | SIGNOFF PASS | SIGNOFF PASS | SIGNOFF PASS |

The runs are in build/ under these folders:

| design | folders |
|---|---|
| before | te_cross_base, te_typ_base, tn_typ_base, tn_slow_base, tn_fast_base, to_typ0_base, base_to_typical, base_to_slow, base_to_fast |
| attempt 1 | a1_comparators, a1_te_cross, a1_te_typ, a1_tn_typical, a1_tn_slow, a1_tn_fast, a1_to_typ0, a1_to_typical, a1_to_slow, a1_to_fast |
| attempt 1, redrawn | final_comparators, crossings/ff_wcs_1v32_85c, final_te_typ, final_tn_typical, final_tn_slow, final_tn_fast |
| attempt 2 | a2_comparators, a2_te_cross, a2_te_typ, a2_tn_typical, a2_tn_slow, a2_tn_fast, a2_to_typ0, a2_to_typical, a2_to_slow, a2_to_fast |

Every figure before the change was run here on the layout drawn before it, except the area, which comes from build/h5_signoff (see Symmetry and wiring of the latch layouts) and was not rerun. Attempt 1 was drawn again after attempt 2, and its extracted netlist in final_comparators is the same as in a1_comparators. The redrawn runs repeat attempt 1's energy and noise figures exactly, and the offsets were not rerun.

Attempt 2 leaves more room in the slow noise window, but it gives more offset in every corner and more noise at fast, so attempt 1 is kept. With the tail shorter, the latch takes over earlier, and the mismatch of the latch pair counts for more at the input.

At the crossing the clock-high phase now takes 107.9 fJ and the reset phase 32.2 fJ. On and op have 8.0 fF of wiring each, against 9.1 fF before.

## Input capacitance

An AC probe of inp at 1 MHz on the typical netlists, with inn held, gave 5.22 fF before and 5.37 fF after with the clock low, and 9.40 fF before and 9.06 fF after with the clock high. The wiring on inp rose from 3.44 fF to 3.59 fF. Everything that tcmp adds to a top plate stays far below 2 % of a DAC half (29 fF).

## Bench window

The slow noise window of 17.8 ns ended 1.4 ns before tcmp_noise's 40 ns transient did (clock edge near 20.8 ns), so a weaker tail or more capacitance on sn and sp would have left the bench without a figure at slow. The bench now runs to 80 ns, and it read the same 0.263 mV at slow.
