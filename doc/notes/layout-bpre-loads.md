# Coupling between bpre's rsil loads

## Failure

The first drawn bpre interleaved its two 77 kohm loads segment by segment, A B B A along the array, with no dummy at either end. In its extraction each of the 80 segment bodies was a net of its own that only capacitors reached, held by a 1e15 ohm resistor, so 1,450 of bpre's 1,524 fF of wiring loaded nothing. That included 367 fF between the outn and outp chains and 358 fF within each chain. A trial that split every segment in two and joined its body to the midpoint read bpre_memory 0.0508 LSB at typical, against 0.0051 LSB on the extracted netlist. The outn chain also took both edge segments.

## Cause

The extraction counts the rsil body as a net apart from the resistor's terminals, and signoff keeps that net floating. The kit's rsil model already places the body's capacitance to the substrate at the resistor's ends, but the lateral coupling from body to body is in neither. Between the two chains that coupling carries the whole differential output, so it adds about twice its value to each output's load and slows the differential settling that bpre_memory measures.

## Fix

The loads are now drawn in four groups, A B B A at group level (20 outn, 40 outp and 20 outn segments), so both chains keep their centroid on the same line. A vss-tied dummy segment stands at each end and between groups of different chains, 84 segments in all. Each dummy is shorted by Metal1 over its body, so LVS drops it and the schematic is unchanged. Within a group the chain runs up one segment and down the next with Metal1 links only. The two outn groups are joined by one Metal1 hop 0.75 um below the head links, which adds about 12 ohm to the outn load (under 0.02 %).

No segment of one chain now faces a segment of the other. What the extraction still leaves out is the coupling within each chain, which sits across one or two segments, and the coupling of the group-end segments to the dummies. You can check its size with the same trial, a copy of the run folder in which each segment is split at its body and Magic's body-to-vss capacitors are dropped, since the model has them already.

| figure | corner | extracted | trial, bodies joined | run |
|---|---|---|---|---|
| body coupling between chains | | 0 fF (367 fF before) | | `signoff run signoff/comparators.toml --only drc,lvs,pex -v`, build/runs/new5_pex |
| bpre_memory, first layout | typical | 0.0051 LSB | 0.0508 LSB | build/runs/bpre_memory_typical_base |
| bpre_memory | typical | 0.0051 LSB | 0.0059 LSB | build/runs/bpre_memory_typical_n5 |
| bpre_memory | slow | 0.0046 LSB | 0.0049 LSB | build/runs/bpre_memory_slow_n5 |
| bpre_memory | fast | 0.0052 LSB | 0.0063 LSB | build/runs/bpre_memory_fast_n5 |

With Magic's body-to-vss capacitors kept as well, so that the substrate capacitance is counted twice, the trial read 0.0174 LSB at typical and 0.0200 LSB at fast (build/runs/bpre_memory_CORNER_new1, the same loads before the input pair was turned round), which bounds the effect from above. The extracted bpre does not represent this remainder, and signoff/pending lists it.

## Output tracks

The output channel had its tracks in the order cs, outn, outp, vss, and the two outputs had different spans. Outn carried 6.40 fF and outp 4.87 fF, with 3.76 fF and 0.68 fF to cs. The outputs now run between two vss tracks, over the same span, and each input device turns its drain towards the other device, so the cs dummies of the pair sit beside cs alone. In build/runs/new5_pex outn carries 9.32 fF and outp 9.32 fF, with 0.69 fF and 0.68 fF to cs.
