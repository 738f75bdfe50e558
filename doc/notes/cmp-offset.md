# TCMP offset at the fast corner

## Design failure

The first tcmp had a 1 um by 0.13 um tail and 0.6 um by 0.2 um NMOS cross pair. The trim search (tcmp_offset, 30 fixed-seed mismatch samples) gave an offset sigma of 5.32 mV at typical, 4.32 mV at slow and 8.16 mV at fast. Fast met the 10 mV limit but missed the 6 mV aim.

## Cause

At the fast corner the strong tail drove the input pair towards strong inversion, so the pair's gain during integration fell and the cross pair's threshold mismatch, referred back to the input, took a larger share.

## Fix

The tail was made weak (0.3 um by 0.5 um), so the pair integrates longer in weak inversion, and the NMOS cross pair was enlarged to 1 um by 0.3 um. With the same benches the sigma is now 4.56 mV at typical, 4.22 mV at slow and 5.18 mV at fast. The energy per decision at 10 mV rose from 35.5 fJ to 38.0 fJ at typical (tcmp_energy), and the decision at 10 mV takes 4.43 ns at slow.
