# Bottom-plate driver control level

## Failure

At the fast corner a bottom plate held at vss by its driver went below vss whenever the top plate above it fell, and the driver's pulldown pair (XMN2 with its gate on drv_en, XMN1 with its gate on the control bit) then held vdd plus the undershoot. The review measured 1.51 V for 7.4 ns on XMN2 of the idle quarters at the first ternary decision. With the new sampling order the same happened when the drivers set the start pattern (1.35 V for 23 ns on group 1 and group 2 drivers of DAC A's P half, step probe at fast), and 1.346 V sustained at typical in a probe of the whole core.

## Cause

A falling top plate pulls every held bottom plate below vss by the driver's resistance times the capacitor's share of the top's slew. At 1.32 V any undershoot at all puts more than 1.32 V between the pulldown's gate and the bottom plate, and the tail lasts as long as the top plate is still moving. Stronger drivers shorten the tail but can't remove it.

## Fix

Every control that reaches a driver gate now swings between vss and vlow instead of vss and vdd. The trial took vref (1.0 V at every corner), but a control edge must not draw its current from the reference, so vlow is a clamped rail of sampctl's own (see the note Sampling logic rail):

- The core levels each control bit down with a ctlinv supplied from vlow for the P halves, and re-inverts it with a second one for the N halves.
- sampctl's output stage for drv_en and drv_enb runs from vlow.
- DAC B's tied binary controls are tied to vlow instead of vdd.

A held bottom plate can then fall 0.32 V below vss before its pulldown reaches 1.32 V. The pull-up side was already referred to vref. dacdrv_settle drives its control and enable at 1.0 V, within the 0.95 V to 1.07 V that vlow spans at slow in sampling_stress.

## Results

In sampling_stress at fast no driver device holds more than 1.12 V for longer than 1 ns. The figures of dacdrv_settle and dac_match are in the note Sampling start at full-scale steps.

## Status

This change is part of the sampling network of the note Sampling start at full-scale steps, which the cells now hold with the levels of the note Sampling logic rail.
