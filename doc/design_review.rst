Design review
=============

The plan was reviewed before design work by working concrete cases through it, and each finding below was fixed in the plan or in the design. A second review of the plan added the cases S1 and S2. The table gives the failing case, its severity, the fix (or the reason for none) and the run that covers it. Every run named here is a bench of ``signoff/whirladc.toml`` and runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - A capacitor held while sampling adds n(s - h)/2, so with B16 held up and the 8 LSB held low no start state gave zero. DAC A sat 4 LSB low (x = 0.2 gave code 328) and DAC B's fixed binary part put TCMP2 4 to 16 LSB off.
     - B8 samples and leaves low, B16 is held up, B4 to B1d are held low. DAC B carries binary capacitors built as DAC A's with tied controls, so both DACs shift by the same -4 LSB, and the code is c + q + 320.
     - ``seq_tb`` (worked cases x = -323.5, 0.2, 55.3, 323.5 give 0, 324, 379, 647); ``dac_match`` compares DAC B's thresholds with DAC A's at every step, row ``review_dac_match`` (0.2 LSB); ``conv_stair`` rows ``conversion_typical`` and ``conversion_corners``.
   * - R2
     - blocker
     - One samp edge drove the top switch, the input switches and the drivers, so a driver could conduct before the top opened (6 LSB at 0.9/0.1 V). Held capacitors floated while sampling and shifted the next sample by 16 LSB in about half of all conversions.
     - sampctl opens the top-plate switches first, the input switches at least 2 ns later, and turns the sampled drivers on once the boosted gate bus is low, in reverse order on the rising edge. Held drivers stay on, and the sequencer writes their start states at the edge that starts cycle 0.
     - ``sampctl_edges`` at slow and fast, rows ``review_top_to_switch`` (2 ns), ``review_switch_to_driver``, ``review_driver_to_switch``, ``review_switch_to_top``; ``conv_stair`` leaves B16 up before code 428 and down before code 427; ``seq_tb`` checks the cycle-0 states.
   * - R3
     - major
     - The over-range budget summed 40 to 43 mV against 35.7 mV at the comparator in the +-30 mV offset test, and the timing table allowed 2 LSB of ternary settling.
     - Everything beyond the 30 mV test stays within 5 mV at the comparator: top-plate load below 2 % of a half, TCMP noise 0.6 mV rms, ternary settling 0.3 LSB, DAC A against B 0.5 mV, common mode 1 mV.
     - ``tcmp_noise`` row ``review_tcmp_noise`` (0.6 mV, a .noise estimate); ``dac_match`` at slow, row ``review_ternary_settling`` (0.3 LSB); ``offset_tolerance`` waits for the model and is listed in ``signoff/pending``.
   * - R4
     - major
     - Capacitors sized by area alone put group weights off by up to 0.86 LSB, because the kit adds 40 aF/um of edge.
     - Every capacitor above Cu/2 is built from identical Cu/2 units, and B2, B1 and B1d are sized from the full area and edge formula, so every group weight is within 0.05 LSB.
     - ``dac_weights``, row ``review_dac_weights`` (0.05 LSB), from the netlist's capacitors at each corner; the planted fault ``t1_unit_dropped`` must fail it.
   * - R5
     - major
     - The locked rows implied 13 whole-converter staircases of about 15 minutes each, the whole CI budget.
     - ``conversion_corners`` takes two samples, so CI runs seven staircases. Each should take under 5 minutes of one core at slow.
     - The measured run time of ``conv_stair`` at each corner is recorded in the README. It is above 5 minutes at every corner, which is listed in ``signoff/pending``, and the whole sign-off run took 24.5 minutes on 8 cores.
   * - R6
     - minor
     - The staircase discarded its first conversion, while the rows judge conversions from power-up.
     - The bench holds reset for ten cycles after the supplies rise, and VX is within 10 mV by then.
     - ``conv_stair`` judges its first conversion; ``vxgen_settle``, row ``vx_settling`` (10 mV).
   * - R7
     - minor
     - The preamplifier line was 4.0 uW where 6 uA at 50 % and 0.5 uA of IBIAS give 4.2 uW.
     - The power budget uses 4.2 uW (8.4 uW in all).
     - ``conv_stair`` rows ``power`` and ``power_stretch``.
   * - S1
     - major
     - The SNDR model's inputs carry no sampling distortion and no random capacitor mismatch, and bootsw's -70 dBc had no bench, so a sampling network with -50 dBc distortion would still pass the sndr row.
     - bootsw has a distortion bench. The model, when it is built, must take the sampling network's distortion from a -1 dBFS sine near 100 kHz at each corner and apply fixed-seed capacitor mismatch from the kit's sigma.
     - ``bootsw_thd``, row ``bootsw_thd`` (-70 dBc); the model's part is listed in ``signoff/pending``.
   * - S2
     - major
     - The level of samp in reset was undefined. A sequencer that resets into cycle 0 keeps samp high, so the boost capacitor is never charged, and a first input near full scale at slow is not tracked.
     - The sequencer holds samp low and every comparator enable low in reset, and cycle 0 starts at the first falling edge after release. The staircase starts at code 647 (vinp = 0.999 V).
     - ``seq_tb`` reset test (``reset_unknowns``, ``reset_wrong_bits``); ``conv_stair`` at slow judges code 647 first; ``bootsw_ron`` at slow.
