# Comparator noise estimates

ngspice has no periodic noise analysis, so both noise benches (tcmp_noise, bcmp_noise) give an estimate from .noise on the real cell netlists. The estimate follows the usual picture of a StrongARM latch. During integration the input pair is saturated, carries the tail current and charges its drains, and the latch integrates the pair's noise current for a time tint. The input-referred noise is then the pair's input-referred density integrated over a noise bandwidth of 1/(2 tint).

## Method

Each latch figure is formed in three steps, all at the bench's corner.

1. A short transient of the same cell with balanced inputs times the integration. tint starts where the cell's internal clock (ckb) falls through VDD/2 and ends at whichever comes first: the higher of the latch nodes op and on reaching the NMOS pair's threshold (vth at the clock edge), or the input pair leaving saturation (Vds below Vdsat). The pair's current and gm are averaged over that window.
2. The noise operating point has the clock high, so the tail and reset devices are exactly as in integration. Two ideal inductors from the bench hold the pair's drains (sn, sp) at a DC level and are open at the noise frequencies, so the drains keep their own load. A DC sweep of that level picks the highest one at which the pair still has 20 mV of Vds above Vdsat and op is still under the NMOS threshold. This is the last state of integration, where the pair's gm is lowest and the cascodes already conduct, so it is the pessimistic end of the saturated range.
3. .noise from v(sn, sp) to the input source gives the input-referred density. It is integrated from a start between 100 Hz and 1 kHz up to widen/(2 tint). widen is the held gm over the window-average gm (never below 1). It keeps the integrator's gain (the pair's gm integrated over tint) from being overstated, since the window includes the tail's turn-on.

The band's start is a whole number of decades under its edge because ngspice stops a noise sweep at the last grid point under the stop frequency.

For BCMP, bpre is taken at its enabled operating point with blatch as its load, and its low-frequency gain comes from an AC run at 1 kHz. blatch goes through the three steps with its inputs at bpre's output common mode. bpre's output noise is integrated over the same band as blatch, because the latch integrates its input over the same window. The result is bpre's output noise divided by the gain, added in power to blatch's input-referred noise divided by the gain. signoff runs bcmp_noise at 85 C at every corner.

Each bench prints the point it used next to the transient's figures, so you can judge it:

| printed | meaning |
|---|---|
| tint_ns (latch_tint_ns) | integration window |
| vthn_v | NMOS pair threshold that ends the window |
| int_pair_ua, int_gm_us | pair current and gm averaged over the window |
| hold_v | drain level of the noise point |
| pt_pair_ua, pt_gm_us | pair current and gm at the noise point |
| pt_vds_v, pt_vdsat_v | pair Vds and Vdsat at the noise point |
| pt_op_v | latch node op at the noise point |
| band_widen, band_mhz | gm ratio and band edge |
| noise_mv | estimate, mV rms |

The benches stop with an error when the clock edge, the end of the window or a saturated noise point is not found. The pair's current, gm, Vdsat and the NMOS threshold are read from replica devices in the bench, whose terminals follow the cell's own nets (sn, tail, the input, on and op) through controlled sources, because extraction renumbers the cell's devices. bpre's current is read from its own supply source. On the schematic the replicas gave the same bcmp_noise figure as the device reads to five digits.

With balanced inputs either latch node may rise first. The first drawn tcmp let on win at slow, and a window that waited for op alone never closed, so the window now ends on the higher of the two.

## Design failure

With the first-cut latches (no capacitance on the integrating nodes beyond the devices and wires), this method gave the figures below, one run at each corner without mismatch.

| bench | corner | tint | noise_mv | limit |
|---|---|---|---|---|
| tcmp_noise | typical | 1.30 ns | 0.841 | 0.6 (budget) |
| tcmp_noise | slow | 3.32 ns | 0.534 | 0.6 (budget) |
| tcmp_noise | fast | 0.77 ns | 1.086 | 0.6 (budget) |
| bcmp_noise, 85 C | typical | 0.165 ns | 0.420 | 0.5 |
| bcmp_noise, 85 C | slow | 0.355 ns | 0.348 | 0.5 |
| bcmp_noise, 85 C | fast | 0.087 ns | 0.516 | 0.5 |

In tcmp the two input devices gave almost all of the figure. blatch's strong tail drives its pair out of saturation 0.09 ns after the clock edge at fast, which ends the window early.

## Cause

While the pair is in weak inversion, its gm integrated over tint is set by the charge it must move on its drains before the cross pair takes over, not by the tail current. The first cut had only a few fF of junction and wire capacitance there, so its noise was close to kT over that charge.

## Fix

tcmp got a 12.2 fF cap_cmim on each of sn, sp, on and op, and blatch a 4.1 fF cap_cmim on each of sn and sp. Results after the change, one run at each corner without mismatch:

| bench | corner | noise_mv | limit |
|---|---|---|---|
| tcmp_noise | typical | 0.417 | 0.6 (budget) |
| tcmp_noise | slow | 0.271 | 0.6 (budget) |
| tcmp_noise | fast | 0.559 | 0.6 (budget) |
| bcmp_noise, 85 C | typical | 0.336 | 0.5 |
| bcmp_noise, 85 C | slow | 0.275 | 0.5 |
| bcmp_noise, 85 C | fast | 0.408 | 0.5 |

The cost is energy. tcmp_energy at typical rose from 38.0 fJ to 93.2 fJ a decision (limit 150, aim 80). The tcmp offset sigma at typical is 4.22 mV over 30 samples (tcmp_offset), and bcmp_delay at slow is 1.93 ns.
