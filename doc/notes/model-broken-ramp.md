# Model bench stopped on a broken converter

## Failure

In the first CI run with the model, the planted fault bootsw_base_on_vss was not caught. The model bench exited with an error at typical and fast, so sndr had no figure to fail.

## Cause

With the boost capacitor's base plate on vss, the sampling network distorts by about -21 dBc, and the static ramp from -326 LSB started at code 66. The linearity code refuses a ramp that does not start in code 0, as it must, and the bench let that error end the run before it printed sndr_db.

## Fix

The bench prints the SNDR and the offset test first, then reports a ramp that cannot be measured as a log line with the count of codes it reached (ramp_codes), and leaves out the linearity figures. No row reads them. The ramp now runs from -340 to +340 LSB, so an offset of a few LSB cannot push code 0 out of it. On the faulted copy at typical the bench read sndr_db = 26.8 dB with 530 codes reached.
