# Clock coupling in the first tcmp layout

## Failure

The first tcmp layout put every Metal4 riser in one column beside the rows, in the order clk, ckb, sn, sp, on, op, outp, outn. It passed DRC and LVS, but the extracted netlist (`signoff run signoff/comparators.toml --only drc,lvs,pex`) coupled ckb to op by 10.2 fF and to on by only 0.65 fF, and on to op by 16.5 fF. The wiring of tcmp came to 127 fF.

## Cause

Each riser coupled to its neighbours in the column, and every track ran out to the column, so the two halves of the latch saw different clock nets along tracks of different length.

## Fix

The rows are now mirrored about the cell's centre line, with the common-centroid input pair and the clock inverter in the middle, and the tail and clock inverter PMOS are split into halves on both sides. Nets of the two halves share one track where their spans never meet, each riser of a pair has its mirror image, and the other track stacks read the same from both ends with the halves swapped. The latch channels use a 0.6 um track pitch. The wiring of tcmp is now 59.7 fF. With no mismatch the offset is -1.45 mV, against -3.0 mV with the same floorplan at the 0.41 um pitch and -0.04 mV for the schematic. These offsets come from `signoff sim` of tcmp_offset at typical with `--samples 0`, run through a scratch copy of signoff/comparators.toml that adds that bench, since signoff/whirladc.toml does not list tcmp's layout yet.
