# Sampling logic rail

This note records a trial that was not adopted (see Status). In it the sampling network takes every level below vdd from vlow, a rail of its own that sampctl makes from vdd. A long PMOS (XMLS) feeds vlow and two stacked NMOS diodes clamp it, with 1.9 pF (XCL) to hold it through the driver edges. vlow sits near vdd at slow, near 1.0 V at typical and near 0.95 V at fast, and it sags by up to 0.11 V over a conversion as the drivers and the control inverters switch. The control inverters of the DAC drivers, the driver enables, trk, the top-plate switch boost with its kicked rail, and the bus side of bootsw all swing between vss and vlow. vref feeds nothing but the DAC drivers' pull-ups (dacdrv, dachold) and vxgen's halver.

The gates of sampctl, from the receivers of samp and clk to the input of the enable stage, run from vlogic. vlogic follows vlow through XMLF (0.15 um by 1 um, about 200 kohm) into 600 fF, a time constant near 100 ns, so the fast sags of vlow do not reach the logic's low nodes.

| rail | made by | loads |
|---|---|---|
| vlow | XMLS, XMLA, XMLB, XCL | 76 ctlinv, drv_en and drv_enb, trk, the delay capacitors, boost recharge, kick and hold, four bootsw |
| vlogic | XMLF, XCLF from vlow | sampctl's gates |

Note that vlow takes 3 to 5 us to settle from zero, because XMLS is weak and charges XCL and the four bootsw boost capacitors, and vlogic lags it. The converter's reset of ten cycles covers this. A testbench that samples only once must raise samp after that (see the note Sampling distortion testbench start).

## Failure

The trial network of commit 3ada5f6 ran its logic, the 76 control inverters, sampctl's enables, the boost and the hold from vref (design review, finding J2). Every control edge drew its current through the 50 ohm reference that sets the DAC levels, and reference power rose from 0.554 to 0.847 uW.

With the levels on vlow, the row review_sampling_stress came within a few millivolts of 1.32 V at every corner. At fast vdd is itself 1.32 V, so a device with vdd or a 1.32 V input on one terminal and vss on another fails if the low node is pushed below vss by more than about 50 uV for longer than 1 ns. At slow the top-plate switch of DAC B's N half holds about 1.32 V from gate to drain, as the input switches close and kick its top plate from 0.50 V to -0.02 V within 0.5 ns.

## Attempts

Each figure is sustained_v of `signoff sim signoff/whirladc.toml sampling_stress --corner CORNER --out build/DIR`, and a stop is ngspice's 'timestep too small' at the time given. The d5f8593 runs were made in an export of that commit, and the 9c0ab1a and 1 um boost switch runs in exports of the trees named.

| commit | change | typical | slow | fast |
|---|---|---|---|---|
| d5f8593 | trial network, controls at vlow, logic at vdd | 1.3123 V | 1.3196 V | 1.3215 V |
| c33e834 | logic at vlow, trk shifted up to vdd for bootsw | 1.3100 V | stop at 168.04 ns | 1.3202 V |
| 34a2bb7 | trk at vlow, no level shifter | 1.3098 V | stop at 6.00769 us | 1.3201 V |
| 983c5db | sampctl's gates from vlogic | 1.3104 V | 1.3198 V | 1.3200 V |
| 4ac153c | as 983c5db, top-plate boost capacitor 169 fF | | 1.3199 V | 1.3200 V |
| 9c0ab1a | as 983c5db, XMLF 0.3 um long | | stop at 6.00764 us | 1.3200 V |
| 86168cc | gates at vlow, the pulldowns after samp and clk four times wider | 1.3095 V | stop at 6.00774 us | 1.3201 V |
| 01abb1f | as 86168cc, bootsw's recharge device 0.3 um by 1 um | | stop at 11.0078 us | |
| 91abb14 | as 86168cc, vlogic for the two loads of tsn and reqn only | stop at 16.0062 us | 1.3204 V | 1.3200 V |
| aa64405 | as 91abb14, bootsw's boost switch 0.5 um | 1.3091 V | stop at 16.0078 us | 1.3200 V |
| aa64405 with a 1 um boost switch | | | stop at 6.00774 us | |

Every stop after power-up lies 6 to 8 ns after samp falls, where trk falls and the four gate buses discharge. The slow staircase of c33e834 stopped at the same point (6.00763 us, mismatch sample 1).

## Causes and fixes

1. With the logic at vdd (d5f8593), nodes of the request latch, the trk delay and the driver-off confirmation (XMQ2 to XMQ8, XMF3, XMF4, XMK4) were pushed up to 1.5 mV past their rails for over 1 ns around the edges. The logic was moved below vdd.
2. With trk shifted up to vdd (c33e834), trk and the shifter's input sat 0.1 mV below vss for 1.5 ns after samp rose, while vlow sagged 15 mV over 2 ns under the control inverters. The sag reaches a low node through the gate of each PMOS on vlow that the node drives. trk now swings to vlow. bootsw's XMPD then turns off once the base plate passes vlow less a threshold, and the pass gate follows the bus through XMSW's gate capacitance, so XMSW held at most 1.22 V (983c5db, slow).
3. With all the logic at vlow (34a2bb7), only the devices that receive samp and clk stayed above 1.32 V (XMQ1, XMQ3, XMQ4, XMA1, XMA2). reqn and tsn dipped 0.1 to 0.3 mV below vss for 2 ns, as vlow fell 70 mV within 2 ns when the drivers turned off at the clock's rise. The gates moved to vlogic (983c5db), which met the row at every corner.
4. Wider pulldowns after samp and clk (86168cc) only halved the dips, and vlogic for the two PMOS loads of tsn and reqn alone (91abb14) removed the rest, but the slow figure rose to 1.3204 V and the typical run stopped.
5. A smaller top-plate boost capacitor (4ac153c) did not move the slow figure, because a weaker switch lets the top plate dip further. A narrower boost switch in bootsw (aa64405), which slows the bus and with it the kick, moved the slow run onto a stop.

## Status

Not adopted. The cells keep the first cut's sampling network, which ran every staircase and every sampling row, and the trials stay in the history of branch net, merged into main without their cells (commits d5f8593 to 4addfdc).

The network of 983c5db met review_sampling_stress at every corner, 1.3104 V at typical, 1.3198 V at slow and 1.3200 V at fast, but without margin. The fast figure is 1.32001 V at five decimals, on XMQ1 from gate to drain, with reqn about 10 uV below vss while clk is at 1.32 V, and the slow figure is the top-plate kick above. Its 200 kohm feed leaves sampctl's gates on a high-impedance rail, and several testbenches then failed to converge on those cells:

| testbench | corner | result |
|---|---|---|
| sampctl_stress | typical, slow | operating point failed, also through ngspice's transient fallback |
| sampctl_edges | slow | operating point failed, singular matrix on a DAC B bottom plate |
| bootsw_ron | slow | operating point failed |
| dac_match | typical, slow | stop at 1.34488 us and 1.14112 us, while vlogic rises after power-up |
| conv_stair | typical | stop at 1.27619 us, the same start-up |

On the cells of 34a2bb7, whose gates run from vlow, sampctl_edges at slow and dac_match at typical converged and met their rows, and so did sampctl_edges at slow on those of 91abb14, with only two loads on vlogic. The feed is therefore the cause. A stiffer feed (9c0ab1a) still failed sampctl_edges at slow and stopped dac_match at typical (1.35481 us) and conv_stair at typical (1.2837 us). The networks that converged missed the row at fast (34a2bb7, 1.3201 V) or at slow (f6b2aaa, by 0.44 mV, and its typical run stopped).

The design review asked to adopt a network once all nine staircases and agree's three run through, the conversion rows are met, and every sampling row is met. None of these networks reached that, so none was adopted. The stops after samp falls are the simulator's (note Staircase run time and 'timestep too small'), and the staircase's restart runs through them (three slow dies of c33e834 read every code exactly), but the operating points that fail are the rail's.
