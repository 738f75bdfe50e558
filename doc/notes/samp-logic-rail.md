# Sampling logic rail

The sampling network takes every level below vdd from vlow, a rail of its own that sampctl makes from vdd. A long PMOS (XMLS) feeds vlow and two stacked NMOS diodes clamp it, with 1.9 pF (XCL) to hold it through the driver edges. vlow sits near vdd at slow, near 1.0 V at typical and near 0.95 V at fast, and it sags by up to 0.11 V over a conversion as the drivers and control inverters switch. The DAC drivers' control inverters, sampctl's driver enables, the top-plate switch boost and its kicked rail, the bus side of bootsw and trk all swing between vss and vlow.

The logic of sampctl runs from vlogic, which follows vlow through XMLF (a 0.15 um by 1 um PMOS) into 600 fF (XCLF). vref feeds nothing but the DAC drivers' pull-ups (dacdrv, dachold) and vxgen's halver.

| rail | made by | loads |
|---|---|---|
| vlow | XMLS, XMLA, XMLB, XCL | 76 ctlinv, drv_en and drv_enb, trk, boost recharge, kick and hold, four bootsw |
| vlogic | XMLF, XCLF from vlow | sampctl's gates from samp and clk to the enables |

Note that vlow takes 3 to 5 us to settle from zero, because XMLS is weak and charges XCL and the four bootsw boost capacitors. The converter's reset of ten cycles covers this. A testbench that samples once must raise samp only after that (see the note Sampling distortion testbench start).

## Failure

The trial network of commit 3ada5f6 ran its logic, the 76 control inverters, sampctl's enables, the boost and the hold from vref (design review, finding J2). Every control edge drew its current through the 50 ohm reference that sets the DAC levels, and reference power rose from 0.554 to 0.847 uW.

Moving the levels to vlow brought the row review_sampling_stress to within a few millivolts of 1.32 V at fast, where vdd is 1.32 V. Any device with vdd on one terminal and vss on another then fails if either node is pushed past its rail by more than about 50 uV for longer than 1 ns.

## Attempts

Each figure is sustained_v of `signoff sim signoff/whirladc.toml sampling_stress --corner CORNER --out build/ss_X_CORNER`. The d5f8593 runs were made in an export of that commit.

| commit | change | typical | slow | fast |
|---|---|---|---|---|
| d5f8593 | trial network, controls at vlow, logic at vdd | 1.3123 V | 1.3196 V | 1.3215 V |
| c33e834 | logic at vlow, trk shifted up to vdd for bootsw | 1.3100 V | stopped at 168.04 ns | 1.3202 V |
| 34a2bb7 | trk at vlow, no level shifter | 1.3098 V | stopped at 6.00769 us | 1.3201 V |
| 983c5db | logic from vlogic | 1.3104 V | 1.3198 V | 1.3200 V |
| 4ac153c | top-plate boost capacitor 169 fF instead of 188 fF | | 1.3199 V | 1.3200 V |
| 9c0ab1a | XMLF 0.3 um long | | stopped at 6.00764 us | 1.3200 V |

## Causes and fixes

1. With the logic at vdd (d5f8593), nodes at vdd or vss in the request latch, the trk delay and the driver-off confirmation (XMQ2 to XMQ8, XMF3, XMF4, XMK4) were pushed up to 1.5 mV past their rails for over 1 ns around the edges, so 1.3215 V at fast. The logic was moved to vlow, whose high level is 0.37 V below vdd at fast.
2. With trk shifted up to vdd (c33e834), trk and the shifter's input sat 0.1 mV below vss for 1.5 ns after samp rose, while vlow sagged 15 mV over 2 ns under the control inverters. The sag couples into every low node through the gates of the PMOS devices on vlow that it drives. trk now swings to vlow. bootsw's XMPD then turns off once the base plate passes vlow less a threshold, and the pass gate follows the bus through XMSW's gate capacitance, so XMSW held at most 1.22 V (983c5db, slow).
3. With all the logic at vlow (34a2bb7), only the devices that receive samp and clk at 1.32 V stayed above the limit (XMQ1, XMQ3, XMQ4, XMA1, XMA2). reqn and tsn dipped 0.1 to 0.3 mV below vss for 2 ns, as vlow fell 70 mV within 2 ns when the drivers turned off at the clock's rise. The logic now runs from vlogic, which moves about ten times more slowly, so the dips stay under 10 uV.
4. A smaller boost capacitor (4ac153c) did not help at slow, because the slow figure is set by XMTBN, gate to drain, while the input switches close and kick top_bn from 0.50 V to -0.02 V within 0.5 ns. It was backed out (1c668aa).
5. A shorter XMLF (9c0ab1a) fixed the operating point of sampctl_stress (see Status), but sampling_stress then stopped at slow, so it was backed out (3cb0daf).

## Status

On the cells of 983c5db, which 3cb0daf keeps, review_sampling_stress is met at every corner: 1.3104 V at typical, 1.3198 V at slow and 1.3200 V at fast. The fast figure is 1.32001 V before rounding, on XMQ1 from gate to drain, with reqn about 10 uV below vss while clk is at 1.32 V, and the slow figure is the top-plate kick described in item 4. Neither has margin.

The same cells stop several testbenches on 'timestep too small' or fail their operating point, each while vlow and vlogic rise after power-up. The note Sampling start-up stops lists them.
