Design review
=============

The plan was reviewed before design work by working concrete cases through it, and each finding below was fixed in the plan or in the design. A second review of the plan added the cases S1 and S2, and a review of the first cut (its sign-off rerun in a fresh clone, its cells, benches and waveforms) added F1 to F7. C1 to C3 were found while the corners were closed and the comparators drawn, and M1 to M3 while the converter model, the sequencer's flow and the datasheet were built. A review of the built converter (its CI rerun in a fresh clone, a staircase of ten codes it had never run, its model and tests, and a stress testbench over the sampling network) added G1 to G14, and a review of its checks that can fail (commit bd74fb8) added J1 to J6. The table gives the failing case, its severity, the fix (or the reason for none) and the run that covers it. Every run named here is a bench of ``signoff/whirladc.toml`` or ``signoff/comparators.toml`` and runs in CI, unless it is named as a make target.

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
     - ``tcmp_noise`` row ``review_tcmp_noise`` (0.6 mV, a .noise estimate); ``dac_match`` at slow, row ``review_ternary_settling`` (0.3 LSB); ``model``, row ``offset_tolerance`` (1 dB at every corner), whose block runs take the settling residue (dacdrv_settle), the preamplifier's memory (bpre_memory) and the ternary comparators' common-mode slope (tcmp_offset at 0.5 V and 0.4 V).
   * - R4
     - major
     - Capacitors sized by area alone put group weights off by up to 0.86 LSB, because the kit adds 40 aF/um of edge.
     - Every capacitor above Cu/2 is built from identical Cu/2 units, and B2, B1 and B1d are sized from the full area and edge formula, so every group weight is within 0.05 LSB.
     - ``dac_weights``, row ``review_dac_weights`` (0.05 LSB), from the netlist's capacitors at each corner; the planted fault ``t1_unit_dropped`` must fail it.
   * - R5
     - major
     - The locked rows implied 13 whole-converter staircases of about 15 minutes each, the whole CI budget.
     - ``conversion_corners`` takes two samples, so CI runs seven staircases. Each should take under 5 minutes of one core at slow.
     - The run time of ``conv_stair`` at each corner is recorded in the README. It is above 5 minutes at every corner, which is listed in ``signoff/pending``. The CI run of commit 0bbf930, with the model, agree and seq_flow benches and four planted faults, took 24.8 minutes on 8 cores.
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
     - bootsw has a distortion bench. The model takes the sampling network's distortion at each corner from the same deck (one half at 100 kHz, -1 dBFS), as a cubic fit of the held level against the input, and draws every capacitor unit from the kit's sigma with a fixed seed.
     - ``bootsw_thd``, row ``bootsw_thd`` (-70 dBc); ``model``, row ``sndr`` (54 dB at every corner); the planted fault ``bootsw_base_on_vss`` (the boost capacitor's base plate tied to vss) must fail ``sndr``.
   * - S2
     - major
     - The level of samp in reset was undefined. A sequencer that resets into cycle 0 keeps samp high, so the boost capacitor is never charged, and a first input near full scale at slow is not tracked.
     - The sequencer holds samp low and every comparator enable low in reset, and cycle 0 starts at the first falling edge after release. The staircase starts at code 647 (vinp = 0.999 V).
     - ``seq_tb`` reset test (``reset_unknowns``, ``reset_wrong_bits``); ``conv_stair`` at slow judges code 647 first; ``bootsw_ron`` at slow.
   * - F1
     - major
     - At fast, DAC A's N top plate sits at -0.14 V through cycle 1 and the off top-plate switch leaks into it, so code 0 read 2 without mismatch and mismatch sample 1 reached 4 LSB, the conversion_corners limit.
     - A minimum-width stack was measured first and is no fix, because the leakage did not scale with width (8.2 nA for 2 x 0.6 um, 7.0 nA for 2 x 0.15 um at fast). The open switches now take their gate from a rail that is kicked to about -0.18 V once trk falls, below the lowest top-plate level, and held at vss while they are closed. sampctl_leak read 0.91 LSB for the first cut's sampctl at fast and 0.031 LSB now. The rail puts up to 1.5 V across some devices while the switches are open (C3).
     - ``sampctl_leak``, row ``review_top_leakage`` (0.25 LSB, every corner); ``conv_stair`` at fast, rows ``conversion_typical`` and ``conversion_corners``; ``sampctl_edges`` keeps the order rows.
   * - F2
     - major
     - bpre's 121 kohm rsil loads settle with a time constant near 50 ns, so 1.5 % of the previous input remained at the clock edge. bpre_memory read 0.129 LSB after an 8-LSB opposite step at typical, against 0.1 LSB.
     - The loads are 77 kohm (40 straight segments in series, as drawn) with the tail doubled to 10 uA, so the gain stays above 5 and the time constant, which grows with the square of the resistance, falls to about 40 %. The extracted bpre reads 0.0045 to 0.0050 LSB. bcmp_delay now prints the gain of a settled stage (6.2 at slow).
     - ``bpre_memory``, row ``review_preamp_memory`` (0.1 LSB, every corner, extracted bpre with blatch clocked as its load); ``bcmp_noise``, row ``binary_noise``.
   * - F3
     - major
     - One staircase took 16.3 min at typical (gear at chgtol=1e-16, 64,600 time points) against 6.5 min at the default chgtol, and ``.tran 10n`` alone forced 5,580 points, so CI would pass its 30-minute aim once the agree staircases are added.
     - The chgtol was a blanket for stops at fast edges. The staircase now runs gear at the default chgtol with KLU, breaks the supply ramp every 10 ns (long steps across it stopped the run) and caps the step at 50 ns instead of 10 ns. trtol stays at 1, because 7 ran a third faster but moved codes by up to 6 LSB. This took one staircase from 20.3 min to 6.4 min of one core on the first drawn comparators. On the final cells the slowest staircase (fast, mismatch sample 2) takes 8.8 min of one core alone, above the 8 minutes, and three further attempts are recorded in the staircase note. The row stays open in ``signoff/pending``.
     - The staircase time of each corner and the CI wall time (24.8 minutes for commit 0bbf930), recorded in the README; ``conv_stair_runtime`` in ``signoff/pending``.
   * - F4
     - minor
     - conv_stair's operating point converged only by the transient fallback, and IBIAS was drawn while VDD was 0, which forward-biased the ibias pin to -0.4 V.
     - IBIAS, the inputs and the supplies ramp together from 50 ns to 200 ns, so the run starts from the all-zero operating point, which converges directly.
     - ``conv_stair``; no run of the staircase shows gmin stepping or the transient fallback.
   * - F5
     - minor
     - benches/seq_smoke.sp ran nowhere.
     - Removed. conv_stair exercises the same bridge from reset at every corner, and the smoke deck's last results stay in the co-simulation note.
     - ``conv_stair``.
   * - F6
     - blocker
     - bcmp_noise and tcmp_noise read the pair's current, gm, Vdsat and the latch NMOS threshold by device name, and extraction renumbers devices, so binary_noise would stop on an ngspice error once the comparators were drawn.
     - Both benches read these from replica devices in the bench whose terminals follow the cell's own nets through controlled sources, and bpre's current from its own supply source. On the schematic bcmp_noise gave the same figure as before to five digits (0.32111 mV at fast), and both benches ran on the extracted netlists at every corner.
     - ``bcmp_noise``, row ``binary_noise``, and ``tcmp_noise``, row ``review_tcmp_noise``, on the extracted netlists.
   * - F7
     - minor
     - ternary_offset's locked description said schematic, while a drawn tcmp makes tcmp_offset simulate the extracted netlist.
     - The lock was copied again, and the README gives the extracted netlist as the figure's source.
     - ``tcmp_offset``, row ``ternary_offset`` (30 samples at each corner, extracted tcmp).
   * - C1
     - major
     - The first drawn blatch coupled its input inn about 2 fF to the latch nodes on and op and 2.4 fF to outp, while inp coupled 0.74 fF to op only. bpre drives the latch through 77 kohm, so the inputs move while the latch regenerates. bcmp_offset without mismatch read +1.54 mV at fast and +0.96 mV at typical, about 0.5 LSB, and the staircase read codes 427 and 211 one high at typical and most codes one high at fast.
     - The input tracks sit next to the PMOS row, clear of every NMOS stub, and swap at the axis so each input is the mirror of the other. bcmp_offset reads -0.14, -0.10 and -0.33 mV at typical, slow and fast, and the staircase reads every code exactly at each corner without mismatch.
     - ``bcmp_offset``, row ``review_bcmp_offset`` (0.5 mV, every corner, extracted); ``conv_stair``, rows ``conversion_typical`` and ``conversion_corners``.
   * - C2
     - major
     - With the first form of the kicked gate rail, the rail floated up to +0.105 V through the ten reset cycles, because samp stays low in reset and nothing held it. The open top-plate switches then charged their top plates from VX, and vxgen_settle read 10.2 mV at fast against 10 mV.
     - The rail's reservoir is 236 fF with a 41 fF kick, so it drifts about 7 mV a cycle. vxgen_settle reads 5.3 mV at fast.
     - ``vxgen_settle``, row ``vx_settling``; ``sampctl_leak``, row ``review_top_leakage``.
   * - C3
     - minor
     - While the top-plate switches are open, the kicked rail puts up to 1.5 V (vdd plus 0.18 V at fast) across XMTGC, XMTSW, XMTCH and the hold inverter, above the 1.32 V top of the supply range.
     - None adopted. sampctl_stress measures every sampctl device over a conversion and reads 1.75 V at fast, where the sampling logic's edge overshoots add to the rail's 1.50 V. Two attempts with a flying supply for the rail-side devices took the rail's share within 1.32 V but left the edges, and the staircase with the second one stopped on 'timestep too small' at typical, so neither was adopted (note Kicked gate rail of the top-plate switches).
     - ``sampctl_stress``, row ``review_sampctl_stress`` (1.32 V, every corner), open in ``signoff/pending``.
   * - M1
     - minor
     - bcmp_offset idled 500 ns in each of its twelve runs before the preamplifier was enabled. The model bench repeats the trim search at every corner, where it took 320 s of the bench's 9 minutes of one core at typical.
     - The run now starts in the low phase in which the preamplifier is enabled, so the preamplifier still gets 245 ns before the edge and each run is 300 ns instead of 800 ns. At typical the offset read -0.137 mV without mismatch (-0.14 mV before) and -6.504 mV with mismatch seed 103 (the same to 0.001 mV), in 119 s instead of 320 s.
     - ``bcmp_offset``, row ``review_bcmp_offset``; ``model``.
   * - M2
     - minor
     - The logic bench never drove an input beyond full scale, so the code clamp was untested. A sequencer that clamped above 648 instead of 647 passed seq_tb with no failure.
     - seq_tb converts 48 inputs beyond -324 and +324 LSB with ternary errors of 12 LSB. The clamp at 648 now gives two failures.
     - ``seq_tb``, row ``sequencer_bench``; the planted fault ``seq_lsb_from_trial`` must fail it.
   * - M3
     - major
     - The model bench stopped with an error when its static ramp missed code 0, so a converter with a broken sampling network printed no SNDR, and the planted fault ``bootsw_base_on_vss`` was not caught in the first CI run with the model.
     - The bench prints sndr_db and offset_drop_db before the linearity, reports a ramp that cannot be measured in its log with the number of codes reached, and runs the ramp from -340 to +340 LSB. On the faulted copy it read 26.8 dB at typical.
     - ``model``, row ``sndr``; the fault ``bootsw_base_on_vss``.
   * - G1
     - major
     - agree replayed a noiseless model without mismatch on the ten code centres, each 0.5 LSB from an edge, so both sides gave the ideal code whatever the model's errors. The model still matched exactly with ternary offsets of +-25 mV, BCMP's offset sign swapped, the settling residue x1000 or the preamplifier's memory x20.
     - agree converts its own staircase: 103.7, 103.9, 104.1 and 104.3 LSB about TCMP1's first threshold (codes 427 and 428), -4.3 and -3.7 LSB about the binary carry (319 and 320), and 0.3 LSB either side of both ends (codes 0 and 1, 646 and 647). It prints codes_differ (all ten inputs) and codes_differ_far (the inputs 0.3 LSB from their edge), and a model error above 0.3 LSB of either sign changes a code at every edge. In ``signoff sim signoff/whirladc.toml agree --corner typical`` on commit 7d76f69, codes_differ_far was 0 and codes_differ 1: 103.9 LSB read 428 on transistors and 427 in the model, so the transistors sit 0.1 to 0.3 LSB above the model there. An earlier form with -4.1 LSB read 320 against 319, the same direction. At fast, -323.3 LSB read code 1 on transistors and 0 in the model, also with the staircase at reltol 1e-4, so codes_differ_far is 1 there and the row is listed in ``signoff/pending`` with the cause not traced. The slip ``tests/faults/model_levels_slip.patch`` (the plan's 647 levels in place of 648, so the replay scales its input by 648/647 and clamps at 646), applied to a copy outside CI, gave codes_differ_far 2 at typical (-322.7 LSB read 0, 323.3 LSB read 646). It is not a ``[[fault]]``, because a fault reruns its row at every corner and agree holds a staircase.
     - ``agree``, row ``review_agree_edges`` (0 codes, every corner; open at fast); row ``model_agreement`` is unchanged.
   * - G2
     - major
     - The guards of tcmp_offset, bcmp_offset, tcmp_noise and bcmp_noise only printed a missing vector, which is a warning, so ngspice exited 0. A tcmp with a 100 mV offset at fast gave the model -79.96 mV, the end of the search range, and a BCMP search that ended at its range limit still gave an SNDR.
     - Every guard of the block decks (those four, bcmp_delay and bpre_memory) ends the run with ``quit 1``, the two trim searches quit when they end within one bracket of their range limit, and the model refuses a search result at its range limit (``checked_offset``). With 100 mV planted in series with tcmp's input at fast (a copy of tcmp_offset), signoff reported ngspice exit code 1 and no figure.
     - ``tests/test_guards.py``: both searches around an ideal comparator in ngspice find 5, -31, 2 and -7 mV, stop with exit 1 beyond their range and at their range limit, with the reason in the log; every guard quits; ``checked_offset`` refuses -79.96, 19.98 and NaN. With the old guards put back in a copy, seven of its checks failed.
   * - G3
     - major
     - No test reached the model's parameter path. The unit tests passed with kT/C power x2, kT/C in Celsius, ternary noise x2, memory per 4 LSB, settling x2, the common-mode slope's sign swapped, and k2 and k3 swapped in the distortion fit.
     - The slope, settling and memory arithmetic are small functions of ``model/blocks.py`` with known-answer tests, beside tests of ``distortion_fit`` on a synthetic cubic, of ``noise_and_time`` on a known law and of the kT/C code-flip rate one and two sigma above a code edge (15.9 % and 2.3 %).
     - ``tests/test_blocks.py``. Each of the seven slips above, applied to a copy, failed it.
   * - G4
     - minor
     - The record tests matched the case file's name, which the can't-read message also holds, so they passed with four case files deleted.
     - Each case asserts that its file exists and that the message names the line and the cause.
     - ``tests/test_metrics.py``. With truncated.rec, no_end.rec, truncated.wrdata and garbled.wrdata deleted in a copy, four checks failed.
   * - G5
     - minor
     - The model's noise, timing, settling, memory and sampling runs loaded the kit's mismatch sections at seed 1 and were reported as nominal (bootsw_thd -77.8 dBc there against -84.9 dBc nominal at fast).
     - Only the offset runs load the mismatch sections, at the die's seeds 101 to 103. Every other block run takes the corner's nominal header, and the bench prints which.
     - ``model``; ``tests/test_blocks.py`` (only the offset runs of a mismatch die carry a seed).
   * - G10
     - major
     - In the extracted bpre each of the 80 rsil segments' bodies was a net of its own that only capacitors reached, held by the extraction's 1e15 ohm resistors, so 1,450 of bpre's 1,524 fF of wiring loaded nothing, 367 fF of it between the interleaved outn and outp chains. A trial with each body joined to its segment's midpoint read bpre_memory 0.0508 LSB at typical against 0.0051 LSB signed off. The README said the opposite, that the extraction counts the poly twice.
     - The loads are drawn as groups A B B A of 20, 40 and 20 segments with a vss-tied dummy segment at each end and between the chains, so no segment of one chain faces the other (0 fF between the chains, 367 fF before). The same trial on the new layout reads 0.0059, 0.0049 and 0.0063 LSB at typical, slow and fast, against 0.0051, 0.0046 and 0.0052 LSB extracted (note Coupling between bpre's rsil loads). The remainder, coupling within a chain and to the dummies, is listed in ``signoff/pending`` as ``bpre_body_coupling`` (a tool row), and the README is corrected.
     - ``bpre_memory`` (row ``review_preamp_memory``), ``bcmp_delay`` (``binary_decision``), ``bcmp_noise`` (``binary_noise``) on the new extraction; the trial is kept out of CI.
   * - G11
     - minor
     - bpre's output channel ran cs, outn, outp, vss, so outn carried 6.40 fF and outp 4.87 fF (3.76 fF against 0.68 fF to cs). Removing wiring showed that blatch's set the offset: inn crossed the axis in Metal5 over a via stack while inp stepped in Metal3 (0.404 fF against 0.345 fF to ckb).
     - The outputs run between two vss tracks over equal spans (9.32 fF each, 0.69 and 0.68 fF to cs), and both latch inputs cross the axis over the same Metal3 to Metal5 stack (0.542 and 0.546 fF to ckb). Bisected again at fast, the offset reads -0.137 mV as extracted, with bpre's wiring removed, and with bpre's and blatch's removed, so the wiring now moves it by less than the 0.04 mV search step. The remaining 0.14 mV against +0.02 mV on the schematics was not traced.
     - ``bcmp_offset``, row ``review_bcmp_offset`` (-0.020, -0.059 and -0.137 mV at typical, slow and fast on the new layout, run with ``signoff sim`` before CI).
   * - G12
     - minor
     - tcmp's pair was drawn B B A with a 5.36 um gap at the axis, so the inp and inn centroids sat at +0.643 and -0.643 um with drains 2:1 against 1:2.
     - The pair is A B B A | B A A B with four 0.375 um units a device, both centroids at x = 0 and drains 2:2 (tcmp 600 um2, 525 before).
     - ``tcmp_offset``, row ``ternary_offset`` (4.10, 3.87 and 4.48 mV at typical, slow and fast, 30 samples, run with ``signoff sim`` before CI).
   * - G13
     - minor
     - bpre's rsil array had no end dummies, and the outn chain took both edge segments and one more Metal2 hop than outp.
     - A vss-tied dummy segment at each end and between the chains (G10), 84 segments in all.
     - ``review_bcmp_offset``, ``review_preamp_memory``; LVS of bpre, which drops the shorted dummies.
   * - G14
     - minor
     - Every kit-rule spacing case ran along y, so a rule script that measured only vertical edges passed all 54 cases.
     - Each spacing case also runs mirrored about x = y, and the test checks that each mirrored case has its line along x.
     - ``tests/test_kit_rules.py``. A copy of the rule script that kept only vertical edges failed the 40 cases along x and none along y.
   * - G6
     - major
     - At a full-scale step between samples the input switches closed while the top plates floated, and the tops moved to -0.47 V and +1.47 V. The top-plate switches then held 1.97 V gate to drain for 6.6 ns at fast, B16's held driver 1.82 V for 2.8 ns, and the comparator inputs exceeded 1.32 V for about 0.9 ns. Closing the top plates first does not hold them alone, since the 3 to 4 kohm top-plate switch is much slower than the input switches.
     - Not fixed. A trial network started sampling in two steps: the top plates closed at samp's rise while the sampled drivers set the start pattern, and at the clock's rise a latch in sampctl turned the drivers off and the input switches on (note Sampling start at full-scale steps, six recorded attempts). Its top-plate switches were 2 x 1.2 um with the boost charged to VREF. It met every sampling row and read sustained_v 1.3038, 1.3097 and 1.3217 V at typical, slow and fast, but the staircase stopped on 'timestep too small' at the clock's rise in cycle 0 at slow and in slow mismatch sample 1, even with a 20 ns step cap, and agree's staircases stopped at typical and slow (note Staircase stops with the new sampling network). The conversion rows were met with the first cut's network, so it stays, and ``review_sampling_stress`` is listed in ``signoff/pending``. The stops were later traced to the simulator (J1), and the staircase now restarts past them, but the trial ran its logic from VREF (J2). Of eleven variants on a clamped rail of sampctl's own (note Sampling logic rail), the one that met the row at every corner, without margin (1.3104, 1.3198 and 1.32001 V), left sampctl_stress, sampctl_edges and bootsw_ron without an operating point, and those that converged missed it at slow or fast, so none was adopted.
     - ``sampling_stress``, row ``review_sampling_stress`` (open).
   * - G7
     - major
     - The kicked rail (C3) held 1.50 V across XMTGC, XMTGD, XMTCH, XMTSW, XMHP and XMHN for 4.5 us of every conversion at fast (1.38 V at typical).
     - Not fixed. In the trial network of G6 every device that meets the rail took its high level from VREF, which held them at about 1.18 V; it was not adopted with G6 (note Kicked gate rail of the top-plate switches).
     - ``sampling_stress``, row ``review_sampling_stress`` (open).
   * - G8
     - minor
     - The delay cells reached 1.75 V for 0.44 ns and the boost base plate's dip 1.72 V for 0.3 ns. Series-pair inner nodes were pumped (1.44 V for 32 ns, 1.39 V for 43 ns), the idle quarters' drivers saw 1.51 V for 7.4 ns at the first ternary decision, and at slow the bootsw cascode held 1.40 V for about 60 ns.
     - Not fixed. The trial network of G6 carried capacitor delays of 0.5 um devices and 38 fF, series pairs whose first-switching input sits at the rail, driver controls from VREF and a device holding each bootsw cascode's source at vdd while tracking (notes on the series nodes, the driver level and the bootsw cascode). With them no device held more than 1.32 V for longer than 1 ns at typical and slow, and 58 devices held 1.320 to 1.322 V at fast, where vdd is 1.32 V. They were not adopted with G6. ``review_sampctl_stress``, which counts any duration, stays open.
     - ``sampling_stress``, row ``review_sampling_stress``; ``sampctl_stress``, row ``review_sampctl_stress`` (both open).
   * - G9
     - major
     - A fresh-clone CI took 44.7 minutes on 8 cores, 1997 s of it the specification's rows and 610 s the faults, and each of the ten staircases took 15 to 18 minutes of wall time with ten sharing the cores.
     - Not closed. The staircase was profiled (note Staircase run time and 'timestep too small'): device evaluation is 89 % of the analysis, and 78 % of the time points lie within 6 ns after a clock edge, about 140 points a cycle. The bridge buffers, the bridge's edges, vntol, itl4 and the idle bpre copy each changed the iteration count by about 1 % or less, and the extracted comparators cost about 13 %. trtol 2 cut the typical staircase from 598 s to 457 s of CPU time but stopped typical mismatch sample 1 and fast mismatch sample 2 on 'timestep too small', so trtol stays at 1. With the earlier attempts (step caps of 100 and 250 ns, reltol 2e-3, trap) none keeps every run going under 8 minutes. The restart of J1 adds nothing to a staircase that runs through (82,150 iterations at typical in the CI run of commit 660ada2, against 82,147 before), but a stopped one costs up to about twice the iterations, and bcmp_history's searches (J4) lengthened the model and agree benches, so that CI run took 2959 s.
     - The staircase CPU times in the note and the CI time in the README; ``conv_stair_runtime`` in ``signoff/pending`` with the attempts.
   * - J1
     - blocker
     - The trial sampling network (commit 3ada5f6) stopped the staircase on 'timestep too small' on every slow die, at the clock's rise in cycle 0 (15.75 us) or 30.75 us, with a last step of 6.25e-20 s and 'cause unrecorded'. Every solver option, shunt or breakpoint moved the stop without removing it.
     - Traced on cut decks (note Staircase run time and 'timestep too small'). The failing step diverges and node vdd reads nan. ngspice 45 gives its OSDI devices (PSP103, r3_cmc) no prediction and restarts a rejected step from the last, diverged iterate, so every smaller step fails too, until the step falls below 5e-19 s. This is the simulator's, listed as ``stair_restarts`` (a 'tool:' row) in ``signoff/pending``. benches/stair.py runs the staircase and, where ngspice stops, runs it again with the step broken every 0.5 ns from 10 ns before the stop to 20 ns after it and at the same point of every later conversion, at most three times. The run up to the first window is the stopped one, so the circuit and its accuracy are unchanged: at typical without mismatch the run with four windows read the same codes and 8.37854 against 8.37852 uW. On a trial network of that kind (commit c33e834) the three slow dies then ran through with 1, 3 and 1 restarts and every code exact. The J1 cut deck stopped after 21,007 Newton iterations and ran through in 21,200 with a window.
     - ``conv_stair`` and ``agree`` at every corner (each prints ``restarts`` and ``newton_iterations``); ``tests/test_stair.py`` with a stand-in ngspice (a copy of the bench that restarted without the window failed three of its eight cases, and one that left out the later conversions' windows failed one).
   * - J2
     - major
     - The trial network ran the 76 control inverters and sampctl's enables, boost and hold from VREF, which raised reference power from 0.554 to 0.847 uW and drew every control edge's current through the reference's 50 ohm.
     - The trial was not adopted (G6). The landed network takes nothing from VREF but the DAC drivers' pull-ups (dacdrv, dachold) and vxgen's switch. Eleven variants of the trial on a clamped rail of sampctl's own (commits d5f8593 to 4addfdc, note Sampling logic rail) kept their logic off VREF too.
     - ``conv_stair`` at typical, ``reference_uw``.
   * - J3
     - minor
     - bootsw_thd's operating point converged only through ngspice's transient fallback.
     - The supplies, the reference, vx and the input's common mode ramp from zero between 50 and 200 ns, and samp rises at 500 ns. It read -105.2, -97.9 and -85.0 dBc at typical, slow and fast without the note (`signoff sim signoff/whirladc.toml bootsw_thd --corner C`).
     - ``bootsw_thd``, row ``bootsw_thd``.
   * - J4
     - major
     - The transistors read 0.1 to 0.3 LSB above the model at TCMP1's first threshold, and at fast code 1 for the input 0.3 LSB below the bottom end's edge, where the model read 0.
     - samp_offset measures what the sampling network leaves on the top plates, and the model adds it, but it is at most 0.001 LSB differential (note What sampling adds, and the binary comparator's memory). A trace of the top plates against the model (tools/trace_tops.py) then showed that the binary latch decides with a memory of its previous decision, which bcmp_offset cannot see: after a 0 its threshold sits 0.18 to 0.41 mV lower. bcmp_history measures the threshold after a 0 and after a 1, and the model uses them for the binary trials in cycles 6 to 9. What remains is one code 0.1 LSB from its edge (103.9 LSB).
     - ``samp_offset`` and ``bcmp_history`` in the model's block runs; ``agree``, row ``review_agree_edges``.
   * - J5
     - minor
     - model_agreement reads 1 LSB, its limit, at every corner, because agree's inputs sit 0.1 LSB from code edges.
     - None needed. The README and the datasheet say so beside the row, and review_agree_edges carries the comparison.
     - ``agree``, row ``model_agreement``.
   * - J6
     - blocker
     - The landed network stopped a held-out staircase (codes 216 215 432 431 72 646 1 599 504 503) at slow in mismatch sample 110002 at 12.7631 us.
     - The cause and the restart of J1. conv_held (`make held`) converts that staircase at slow on the dies of seed 11: sample 110002 stopped at 12.7631 us after 17,135 iterations and ran through with one restart, every code 1 LSB high, and sample 110001 ran through without one. Six fresh slow dies (`make dies`, seeds 21 to 23) are recorded in the note on the stops, with the number that stopped.
     - `make held` and `make dies`, outside CI; the slow staircases of CI.
   * - K1
     - minor
     - No source impedance was named for vinp and vinn, and the ternary energy lacked its condition.
     - The datasheet and README name 1 kohm a pin, as the converter benches use, and give the energy's condition.
     - ``conv_stair``, ``tcmp_energy``.
