# Symmetry and wiring of the latch layouts

## Failure

The first drawn tcmp and blatch passed DRC and LVS, but tcmp's extracted netlist used much more energy and had more offset than its schematic. `signoff run signoff/comparators.toml --only drc,lvs,pex -v` gave 59.7 fF of wiring in tcmp (683 um2) and 53.1 fF in blatch (586 um2). On the extracted tcmp, tcmp_energy at typical read 139.3 fJ (85.9 fJ on the schematic) and tcmp_offset at typical without mismatch read -1.45 mV (-0.04 mV on the schematic). The extraction loaded the halves unequally. Sn had 1.07 fF to vdd and sp 0.37 fF, and on had 0.88 fF to clk and op 0.61 fF.

## Cause

Every net had its own Metal3 track at a 0.6 um pitch, in four channels with 36 track places, and every Metal2 stub crossed most of its channel. Extracting copies of the GDS with layers removed put about 23 fF in the Metal3 tracks and 19 fF in the Metal2 stubs.

The input pair was drawn A B B A, two units for each device, so sn came from the outer units and sp from the inner ones. No track order can then make sn the mirror image of sp, and in the first cut sn ran beside vdd and the well while sp ran beside tail. The offset is very sensitive to this. In a scratch copy of the tcmp_offset deck on the schematic, 0.4 fF more on sp moved the offset by 1.9 mV, and 0.4 fF more on op moved it by 0.66 mV. So sn and sp must match to about 0.1 fF.

The same holds for the nets that cross the axis over the cross-coupled gates. In a trial of the new floorplan with on on the lowest track of the gate channel and op on the highest, the NMOS and PMOS stubs reached them from different sides, on and op differed by 0.6 fF, and the offset was -0.59 mV.

## Fix

Both latches are drawn by `latch` in layout/comparators.py as two rows mirrored about x = 0, with the nets of the right half swapped. The changes are listed below.

- The input pair is split into units that make each half the mirror image of the other with inp and inn swapped, while both devices keep their centroid on the axis: A B B A | B A A B in blatch (four 0.25 um units a device) and in tcmp (four 0.375 um units, since the section on tcmp's input centroid below). A dummy tied to vdd ends the pair on each side.
- Sn and sp swap tracks at the axis, so each runs on the lower track in its own half and on the upper track in the other half. The swap is the only place where the halves differ (sn jumps in Metal2, sp in Metal4).
- Each net of one half shares a track with its mirror net of the other half. The gate channel carries, from the NMOS side, ckb, outp, inn, on, op, inp, outn and ckb again, with empty places around on and op and beside both clock tracks. It reads the same from either end with the halves swapped, and both clock tracks have the same span.
- The clock inverters are two-finger devices on the axis. Clk runs straight across in Metal2 from gate to gate, and ckb in Metal4 from drain to drain.
- The supplies run in Metal1 rails beyond the pads, neighbouring strips of one net are bridged in Metal1, and outp_a and outn_a need no track.
- The capacitor nets take the lowest tracks above the capacitors, and the bottom plate is tied to the vss rail on the axis.
- `fitted_latch` widens the gap before an NMOS pair wherever its gate stub would run beside a PMOS stub of another net.

After the change, with the commands below (each `signoff sim` run with `--out` in its own folder under build/). The first-cut area, wiring and energy come from the same commands on the first cut. The other first-cut figures were taken with the same commands before this change and were not rerun here.

| figure | corner | first cut | now | run |
|---|---|---|---|---|
| tcmp area | | 683 um2 | 502 um2 | `signoff run signoff/comparators.toml --only drc,lvs,pex -v` |
| tcmp wiring | | 59.7 fF | 45.2 fF | same |
| blatch area | | 586 um2 | 467 um2 | same |
| blatch wiring | | 53.1 fF | 46.6 fF | same |
| tcmp_energy | typical | 139.3 fJ | 114.8 fJ | `signoff sim signoff/whirladc.toml tcmp_energy --corner typical` |
| tcmp_offset, no mismatch | typical | -1.45 mV | 0.20 mV | `... tcmp_offset --corner typical --samples 0` |
| tcmp_offset sigma, 30 samples | typical | 4.94 mV | 4.87 mV | `... tcmp_offset --corner typical --samples 30 -j 2` |
| tcmp_offset sigma, 30 samples | slow | 4.78 mV | 4.72 mV | `... --corner slow --samples 30 -j 2` |
| tcmp_offset sigma, 30 samples | fast | 5.28 mV | 5.14 mV | `... --corner fast --samples 30 -j 2` |
| tcmp_noise | typical | 0.37 mV | 0.39 mV | `... tcmp_noise --corner typical` |
| tcmp_noise | slow | 0.26 mV | not measured | `... tcmp_noise --corner slow` |
| tcmp_noise | fast | 0.49 mV | 0.52 mV | `... tcmp_noise --corner fast` |
| bcmp_noise, 85 C | fast | 0.26 mV | 0.27 mV | `... bcmp_noise --corner fast` |
| bcmp_delay | slow | 4.0 ns | 3.9 ns | `... bcmp_delay --corner slow` |

All four comparator leaves pass DRC and LVS in that run, and `make kit-rules` passes. The offset without mismatch is quantised to the bench's 0.08 mV bisection step. Two layouts that differed only by two empty tracks read 3.99 mV and 4.87 mV of sigma at typical, so 30 samples resolve it to about a fifth. As expected, the lower load on sn and sp raised tcmp_noise at fast, which stays under its 0.6 mV budget.

## Open

tcmp's wiring is still above the 25 fF aim, at 41.4 fF after Con and Cop were removed (see the note on tcmp's energy at the fast, hot crossing), while tcmp_energy at typical fell to 92.8 fJ, under the 110 fJ aim. In a layer-removal extraction of the earlier layout, its 45.2 fF split into about 15 fF of Metal3 tracks, 10 fF of Metal2 stubs, 5 fF of Metal4, 4.5 fF around the MIM capacitors (the kit's cmim has about 0.55 fF of its own from the top plate) and 11 fF in Metal1, poly and contacts. Most of the Metal3 sits on the crossing pairs of the gate channel, which span the PMOS row because the NOR gates of the output latch sit at its ends beyond the input pair.

tcmp_noise at slow once gave no value, because the bench ended the window only on op. It now takes the higher of on and op, and runs to 80 ns.

## Input tracks of the latches

### Failure

With every comparator leaf extracted, bcmp_offset without mismatch read +1.54 mV at fast and +0.96 mV at typical, against -0.02 mV on the schematics. With only bpre extracted it read -0.33 mV at fast, and with only blatch extracted +1.74 mV. Half an LSB of converter offset is 1.5 mV at bpre's input, so the staircase codes moved by one at fast.

### Cause

The gate channel gave inp and inn one track each across both halves, inn low beside outp and inp high beside outn. Its order reads the same from either end with the halves swapped, but the two ends are not alike, because the NMOS stubs reach it from below and the PMOS stubs from above. The NMOS row is narrower than the PMOS row, so its stubs of on and op rise under the input pair and cross inn's track, while the PMOS stubs of on and op come down beyond the input pair, clear of inp's track. The extracted blatch coupled inn to on by 1.17 fF and to op by 0.89 fF, but inp to op by 0.74 fF and to on by 0.007 fF. Each input also coupled about 2.5 fF to the SR output on its neighbouring track. Bpre's 77 kohm loads can't hold the latch inputs while on, op and the outputs move, so the unequal coupling shifted the decision.

### Fix

The input tracks are now the two tracks of the gate channel next to the PMOS row, and inp and inn swap tracks at the axis, like sn and sp. Inp stepped between them in Metal3 on the axis and inn hopped over it in Metal5 between x = -0.6 um and 0.6 um, because clk and ckb take Metal2 and Metal4 there. The section on the input crossing below replaces this with one stack for both. Each input runs on the upper track in one half and on the lower track in the other, so the two are mirror images. No NMOS stub crosses them, and every PMOS stub that does (the tail gates) crosses both. The rest of the channel keeps its order, with ckb~ one empty track below the inputs. In layout/rows.py a row's `gate_twist` picks the track part of a gate net by the side of the axis.

The coupling of the inputs in fF on the extracted netlists, inp first and inn second, before (`signoff run signoff/comparators.toml --only drc,lvs,pex -v --out build/h5_base`) and after (the same command with `--out build/h5_signoff`):

| cell | layout | on | op | outp | outn | sn | sp | clk | ckb |
|---|---|---|---|---|---|---|---|---|---|
| blatch | before | 0.007 / 1.165 | 0.743 / 0.885 | 0.003 / 2.426 | 2.631 / 0.131 | 0.057 / 0.039 | 0.034 / 0.066 | 0.044 / 0.121 | 0.102 / 0.110 |
| blatch | after | 0.014 / 0.022 | 0.022 / 0.017 | 0.000 / 0.003 | 0.089 / 0.090 | 0.158 / 0.069 | 0.039 / 0.194 | 0.029 / 0.009 | 0.345 / 0.404 |
| tcmp | before | 0.006 / 0.988 | 0.684 / 0.616 | 0.001 / 2.229 | 2.411 / 0.112 | 0.070 / 0.046 | 0.038 / 0.072 | 0.040 / 0.082 | 0.072 / 0.073 |
| tcmp | after | 0.009 / 0.021 | 0.020 / 0.011 | 0.002 / 0.002 | 0.078 / 0.080 | 0.162 / 0.069 | 0.039 / 0.197 | 0.029 / 0.009 | 0.336 / 0.394 |

The figures below come from `signoff sim signoff/whirladc.toml BENCH --corner CORNER` with the `--out` folder given. The bcmp_offset figures at typical and fast before the change were taken with the same command before this work and were not rerun here.

| figure | corner | before | after | run |
|---|---|---|---|---|
| blatch wiring | | 46.6 fF | 43.8 fF | build/h5_base, build/h5_signoff |
| blatch area | | 467 um2 | 478 um2 | same |
| tcmp wiring | | 45.2 fF | 43.0 fF | same |
| tcmp area | | 502 um2 | 512 um2 | same |
| bcmp_offset, no mismatch | typical | +0.96 mV | -0.14 mV | `--samples 0`, build/h5_bo_typ_t1 |
| bcmp_offset, no mismatch | fast | +1.54 mV | -0.33 mV | `--samples 0`, build/h5_bo_fast |
| bcmp_offset, no mismatch | slow | +0.57 mV | -0.10 mV | `--samples 0`, build/h5_bo_slow_before, build/h5_bo_slow |
| tcmp_offset, no mismatch | typical | +0.20 mV | -0.20 mV | `--samples 0`, build/h5_to |
| tcmp_energy | typical | 114.8 fJ | 115.4 fJ | build/h5_te_typ |
| tcmp_noise | fast | 0.517 mV | 0.516 mV | build/h5_tn_fast |
| bcmp_noise, 85 C | fast | 0.269 mV | 0.269 mV | build/h5_bn_fast |
| bcmp_delay | slow | 3.9 ns | 3.5 ns | build/h5_bd_slow |
| bpre_memory | typical | 0.005 LSB | 0.005 LSB | build/h5_bm_typ |

All four comparator leaves pass DRC and LVS in build/h5_signoff, cmpgate and bpre are drawn exactly as before, and `make kit-rules` passes. The offsets are quantised to the bench's bisection step (0.04 to 0.08 mV near the threshold).

### Open

At fast the offset of -0.33 mV is just outside the ±0.3 mV aim. It equals the offset with only bpre extracted, so what remains comes from bpre's own layout, which this change leaves alone. The inputs now couple about 0.35 fF to ckb, three times as much as before, because the tail stubs cross the input tracks. The coupling is common to both inputs within 0.06 fF. The tcmp_offset sigma with 30 samples was not rerun on this layout.

## Centroid of tcmp's input pair

### Failure

tcmp's input pair was drawn B B A | A A B with three 0.5 um units a device, and the section above claimed both centroids on the axis. With the 5.36 um gap at the axis the inp units sat at x = -5.80, +3.22 and +4.51 um, so the inp and inn centroids were at +0.643 and -0.643 um, and the drain orientation of each device was 2:1 against 1:2.

### Cause

Three units a device can't be split evenly between the two halves, so one device has two units on one side and the other device two on the other side.

### Fix

tcmp now uses the same A B B A | B A A B pattern as blatch, with four 0.375 um units a device. The inp units sit at x = -7.09, -3.22, +4.51 and +5.80 um and the inn units at the mirror places, so both centroids are at x = 0, and each device has two units with the drain on the left and two with it on the right. The schematic keeps one 1.5 um device, which LVS matches to the four units in parallel. The cell grew from 525 um2 to 600 um2 (576.6 um2 from the pattern, the rest from the input crossing below) and its wiring from 41.4 fF to 48.4 fF (build/runs/base_pex and build/runs/new5_pex). tcmp_energy at typical read 96.0 fJ (build/runs/tcmp_energy_typical_n5) against 92.8 fJ before.

## Input crossing

### Failure

With the inputs crossing as described in the section on input tracks, review_bcmp_offset read -0.33 mV at fast. Removing every wiring capacitor of bpre from the extracted netlist left it at -0.29 mV, and removing blatch's as well moved it to +0.14 mV, so blatch's wiring set most of the offset and not bpre's, as the open item above had assumed. In blatch inn coupled 0.404 fF to ckb and inp 0.345 fF, and the mirror pairs to sn and sp differed by 0.03 to 0.04 fF.

### Cause

Inp stepped across the axis in Metal3, between clk in Metal2 and ckb in Metal4, while inn rose through a via stack to Metal5 at x = ±0.6 um, 0.95 um from the Metal4 risers of sn and sp. The two inputs therefore had different neighbours at the one place where the halves are not mirror images.

### Fix

The input tracks are three pitches apart, and both inputs cross over the same stack. Each input drops from its track through Via3 onto a Metal4 column, crosses the axis in Metal5 and lands on its other track through the mirror column. Inp uses the columns at x = -0.5 and +1.0 um and inn those at x = -1.0 and +0.5 um. Every column spans both tracks, and the two Metal5 crossings lie between the tracks, one pitch from their own track, so each input has the same length of Metal4 beside ckb and beside the sn and sp risers. The cell grew from 478 um2 to 499 um2.

The input coupling in fF, inp first and inn second, from the extractions in build/runs/base_pex (before) and build/runs/new5_pex (after):

| cell | layout | ckb | clk | sn | sp | vss | total |
|---|---|---|---|---|---|---|---|
| blatch | before | 0.345 / 0.404 | 0.029 / 0.009 | 0.158 / 0.069 | 0.039 / 0.194 | 0.393 / 0.495 | 3.823 / 4.046 |
| blatch | after | 0.542 / 0.546 | 0.011 / 0.011 | 0.154 / 0.264 | 0.269 / 0.157 | 0.547 / 0.548 | 3.592 / 3.594 |
| tcmp | before | 0.333 / 0.391 | 0.030 / 0.009 | 0.166 / 0.069 | 0.039 / 0.202 | 0.372 / 0.476 | 3.593 / 3.815 |
| tcmp | after | 0.521 / 0.525 | 0.012 / 0.012 | 0.196 / 0.265 | 0.270 / 0.199 | 0.641 / 0.642 | 3.898 / 3.901 |

Note that inp to sn matches inn to sp, which is the mirror pair. The figures below come from `signoff sim signoff/whirladc.toml BENCH --corner CORNER -j 1 --samples 0` with the `--out` folder given, on the layout that also carries the new bpre loads. The bisection reruns the deck of the fast run in a copy of its folder with the wiring capacitors of the named cells removed. For the before column at fast, the same deck was rerun with the first layout's bpre and blatch netlists from build/runs/base_pex (build/runs/bcmp_offset_fast_base_bisect).

| figure | corner | before | after | run |
|---|---|---|---|---|
| bcmp_offset, no mismatch | typical | -0.14 mV | -0.020 mV | build/runs/bcmp_offset_typical_n5_s0 |
| bcmp_offset, no mismatch | slow | -0.10 mV | -0.059 mV | build/runs/bcmp_offset_slow_n5_s0 |
| bcmp_offset, no mismatch | fast | -0.332 mV | -0.137 mV | build/runs/bcmp_offset_fast_n5_s0 |
| same, bpre's wiring removed | fast | -0.293 mV | -0.137 mV | strip_nobpre in either folder |
| same, bpre's and blatch's wiring removed | fast | +0.137 mV | -0.137 mV | strip_both, strip_nobpre_noblatch |

The before figures at typical and slow are those of the section on input tracks, which were not rerun here. After the change, neither cell's wiring moves the offset at fast by more than the bench's bisection step of 0.04 mV. The schematics alone read +0.020 mV at fast (build/runs/bcmp_offset_fast_schematic). The extracted devices of both layouts are the same in size and junction area, yet with all wiring removed the two read +0.137 and -0.137 mV. That difference was not traced further.
