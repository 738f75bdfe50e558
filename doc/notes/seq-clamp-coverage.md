# Code clamp untested by the logic bench

## Failure

A copy of the sequencer that clamps codes above 648 instead of 647 passed seq_tb with no failure.

## Cause

Every input of the logic bench lay within -324 and +324 LSB, where the search can only reach codes 0 to 647, so the clamp never acted.

## Fix

seq_tb converts 24 inputs from -340.3 LSB up and 24 from +324.2 LSB up, with ternary errors of 12 LSB in both directions, and expects 0 and 647. The copy with the wrong clamp now gives two failures.
