# DRC findings while drawing the comparators

## Failure

Three rules failed on the first drawings of the comparator leaves: TM1.a and TM1.b on blatch's 1.6 um integration capacitors, M2.d (0.144 um2 of Metal2) on a stub whose pad lay on its own track, and NBL.a (1 um of nBuLay) at the well ties of bpre's input pair.

## Cause

The cmim PCell draws its top plate 0.14 um inside the MIM, which is 1.32 um wide for a 1.6 um capacitor, under the 1.64 um TopMetal1 minimum. A stub with its two vias on top of each other is only 0.49 um long. The deck generates nBuLay inside any NWell over 3 um wide, and this merged with the ntap1's own nBuLay into a sliver.

## Fix

The top plate is widened to 1.64 um, stubs are drawn at least 0.61 um long, and the ties of the input pair's well are lifted to mid-height so that both buried layers overlap fully.
