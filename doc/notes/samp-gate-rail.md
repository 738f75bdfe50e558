# Kicked gate rail of the top-plate switches

The open top-plate switches take their gate from a rail, tneg, that sits near -0.2 V while they are open (see the note Top-plate switch leakage at the fast corner). XMTR holds the rail at vss while the switches are closed and while their gate discharges. Once trk falls, two inverters later, XCK (15 fF) pulls the rail down against XCR (59 fF) and the gate load. XMTR's gate (hold) comes from an inverter whose low side is the rail itself, so XMTR stays at zero gate-source voltage while the rail is negative.

## Failure

Two earlier forms of the rail failed in sampctl_leak at fast.

1. With XMTR's gate tied to the switch gate ts and a 2.4 fF kick, the open gates averaged +26 mV instead of going below ground.
2. With the hold inverter in place but a 4 fF kick and no reservoir, the kick reached -0.19 V, and the gates then drifted back to -0.06 V within 500 ns.

## Cause

1. The gate charge of the eight switches (about 30 fC) went into the rail through XMTGD. XMTR, whose gate fell with ts, could not sink it once ts neared its threshold. The rail rose to 0.57 V and was still at 0.13 V when the kick came, so the kick only brought it back to ground.
2. Off-state leakage from vdd into a rail at -0.18 V, from a DC probe at fast: 3.3 nA through the boost switch XMTSW (0.6 um PMOS from the boost plate at vdd), 1.4 nA through a 1 um XMTR and 0.12 nA through the hold inverter. On about 22 fF that is 0.2 V per microsecond.

## Fix

XMTR's gate follows the rail when it is low, so a strong, short XMTR (0.6 um, the width of XMTGD) sinks the gate charge to vss before the kick and then turns off. The 59 fF reservoir and the 15 fF kick give a 0.2 V kick at fast whose drift over the first cycle is about 30 mV (-0.19 V to -0.16 V in sampctl_leak at fast). The kick costs about 26 fJ a conversion.

## Rail in reset

With the 59 fF reservoir, vxgen_settle at fast read VX 10.2 mV below VREF/2 ten cycles after power-up, against 10 mV. In reset samp stays low, so XMTR never holds the rail and no kick comes. The boost switch's leakage then floated the rail, and with it the open gates, to +0.105 V, and the four switches charged their top plates from VX. The reservoir is now 236 fF with a 41 fF kick, so the rail drifts about 7 mV a cycle and the kick stays near -0.18 V. vxgen_settle then read 5.3 mV at fast, 2.2 mV at slow and 1.1 mV at typical, and sampctl_leak read 0.031 LSB at fast with the open gates at -174 mV.

## Slow kick edge

The staircase at slow, mismatch sample 2, stopped on 'timestep too small' 3.9 ns after samp fell, where trk falls, the four gate buses discharge and the rail is kicked, all in the same few hundred picoseconds. The kick inverter now has 0.5 um channels, so the kick follows over a few nanoseconds, after the buses have settled. The same run then finished.

## Device voltages (open)

### Failure

The sampctl_stress testbench takes the largest gate-source, gate-drain or drain-source voltage of every sampctl device over one conversion with DAC A's tops at -0.14 V and 1.14 V in the first step. It reads 1.75 V at fast and 1.64 V at typical (`signoff sim signoff/whirladc.toml sampctl_stress --corner CORNER`, worst device XMC3, drain to source), against the 1.32 V top of the supply range, so the row review_sampctl_stress is listed in signoff/pending.

### Cause

Two kinds of stress add up. While the switches are open, the gate pulldown (XMTGC, XMTGD), the boost switch XMTSW, the recharge device XMTCH and the hold inverter (XMHP, XMHN) each have vdd on one terminal and the kicked rail on another, 1.50 V at fast for about 4.5 us of every conversion. Besides that, the logic of the sampling phases overshoots the rails at its edges. At fast, tsd1 reaches 1.49 V and tsd -0.43 V for under a nanosecond as tsl rises, coupled through the 3 um gates of XMC1 and XMC4 (1.73 V across XMC1 to XMC4 and XMD5). The boost's base plate and pass gate dip to -0.37 V as the boost starts (1.60 V on XMTPU and XMTPD), and the inner nodes of the series pairs (pe, ng, ne, na) are pumped about 0.1 V beyond the rails while both devices are off (1.47 V).

### Attempts

Both attempts moved the rail-side devices between the rail and a flying supply tpos, held at vdd above the rail by a 79 fF capacitor that is charged in track and kicked down with the rail. XMTGC's gate went to tpos, XMTGD and the hold inverter were driven from inverters on tpos, and the boost went to a node tsh with its own cascoded pulldown and a PMOS pass device to ts.

| attempt | change | stress_max_v |
|---|---|---|
| 1 | flying supply, boost node tsh, 34 fF kick | 1.737 V at fast, 1.625 V at typical |
| 2 | as 1 with a 30 fF kick and a 0.3 um tpos charger | 1.732 V at fast, 1.624 V at typical, 1.489 V at slow |

Attempt 2 took the rail-side devices to at most 1.26 V at typical and 1.18 V at slow, kept review_top_leakage (0.045 LSB at fast), the sampling order, vx_settling and the bootsw rows met, and cut the rail's drift over a conversion at fast from 78 mV to 28 mV. The logic's edge overshoots were unchanged, so the row stayed missed at every corner. The staircase at typical with attempt 2 read codes 647, 0 and 428 and then stopped on 'timestep too small' at 21.254 us, 4 ns after a rising clock edge, and that stop was not traced. Attempt 2 was therefore not adopted, and sampctl keeps the rail described above.

Meeting the row needs the delay cells and the series pairs of the sampling logic redesigned as well as the rail. The testbench holds the input at one level, so a full-scale step between two samples, which moves a floating top plate by close to 1 V before its switch closes, was not run.

### Current state

The sampling network of the note Sampling logic rail took the kicked rail's devices and the delay cells below the limit. On its cells sampctl_stress reads 1.3447 V at fast (91fcc82), with XMTPU and XMTPD worst as the boost's pass gate dips when the boost starts, and its operating point fails at typical and slow. The figures of the other attempts are in signoff/pending.
