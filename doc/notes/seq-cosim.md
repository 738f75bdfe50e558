# Sequencer and its co-simulation

## Design

The sequencer (`whirladc_seq`) is one block of registers clocked on the falling edge of `clk`, with an active-low asynchronous reset. A four-bit cycle counter runs 0 to 9. Every output is taken straight from a register, so no pin can glitch between edges.

| cycle | samp | en_t | en_b, en_p | what the edge that ends the cycle does |
|---|---|---|---|---|
| 0 | 1 | 0 | 0 | nothing to the DACs |
| 1 to 4 | 0 | 1 | 0 | writes the digit of step k to group Tk of both DACs (1111, 0011 or 0000) and opens group Tk+1 (A 0111, B 0001) |
| 5 to 8 | 0 | 0 | 1 | keeps `db` in the bit under trial and raises the next bit |
| 9 | 0 | 0 | 1 | forms the code from `db`, raises `valid`, and writes the start states |

The start states are a_t = 16'h3337, b_t = 16'h3331 and a_b = 6'b100000 (B16 up). The same states are loaded in reset, with samp, the enables, `code` and `valid` at 0. The centre c is not stored. It is read back from the final patterns of a_t, and the code is c + u + 304, clamped to 0..647, where u = {B16, B8, B4, B2, db}. The pair (d1, d2) = (1, 0) gives the middle pattern 0011.

You build the pieces with these targets:

| target | result |
|---|---|
| `make cosim` | build/cosim/whirladc_seq_cosim.so through `ngspice vlnggen` |
| `make seq-tb` | Verilator testbench (`failures = N`) and Icarus reset test (`reset_unknowns = N`, `reset_wrong_bits = N`), through benches/seq_tb.sh as signoff runs them |
| `make seq-synth` | Yosys mapping onto the typical sg13g2_stdcell Liberty |

## Co-simulation wrapper

`whirladc_seq_cosim` has one input vector and two output vectors. d_cosim numbers the bits of each vector from its top bit down and takes the vectors in the order that Verilator's header lists them, so the bridge lists read as follows.

| d_cosim pins, in order | wrapper bits |
|---|---|
| clk, rst_n, d1, d2, db | inputs[4] down to inputs[0] |
| samp, en_t, en_b, en_p, at0..at15, ab0..ab5 | outputs_control[25] down to outputs_control[0] |
| bt0..bt15, code0..code9, valid | outputs_result[26] down to outputs_result[0] |

The outputs are split in two because the Verilator shim of ngspice-45 tests and sets bits with `1 << i` on a 32-bit int. A 59-bit test vector with bits 40 and 44 set came out with only its bit 31 high (a plain ngspice run outside the project). Verilator groups ports by width (8, 16, 32 and 64 bits), and both output vectors are in the 32-bit group, where declaration order holds. `make cosim` compares the generated inputs.h and outputs.h with the expected order and stops if they differ.

vlnggen passes every argument after the script name to ngspice's own option parser first, and names its library after a `.v` argument. The Makefile therefore writes build/cosim/whirladc_seq_cosim.v, which only includes the two sources, and runs vlnggen on that file.

Verilator is two-state, and a reset input that starts low gives it no falling edge. The co-simulated registers therefore sit at 0 until the first falling clock edge inside reset, which loads the reset states. A bench must clock the sequencer at least once in reset (the converter bench holds reset for ten cycles).

## Bridge

`seq_bridge` (benches/seq_bridge.inc) senses `clk`, `rst_n`, `d1`, `d2` and `db` with adc_bridge thresholds of 0.45 and 0.55 times `vdd_dig`. Every control pin to the core is the output of an sg13g2_buf_1 on `vdd_dig`, driven from a dac_bridge. `code` and `valid` come straight from dac_bridges.

| element | setting | reason |
|---|---|---|
| adc_bridge | 50 ps rise and fall delay | stands in for the input stage of a flip-flop |
| d_cosim | 200 ps output delay | the clock-to-output time of sg13g2_dfrbpq_1 at small load in the typical Liberty, plus a clock inverter |
| dac_bridge | 50 ps rise and fall | the output slew of that flip-flop at a few femtofarads |

These delays are fixed and do not follow the corner. Only the kit buffer behind them does. Every output changes on the same event, so the staircase bench sees coincident edges and takes no extra time steps.

## Standard cells under signoff

signoff drops any `.include` whose path ends in `sg13g2_stdcell.spice`, together with the kit's model libraries. It then supplies every `sg13g2_*` subcircuit that the deck instantiates, taken from the kit's netlist in libs.ref/sg13g2_stdcell/spice, with the MOS lines rewritten for ngspice. You therefore instance the cells by name and include nothing. This was read in the signoff sources and confirmed by a run. A copy of the first cut's smoke deck with the `.include` added gave the same figures, its run deck held no such line, and its cells.spice held only sg13g2_buf_1 and sg13g2_inv_1. The `$ROOT` in the d_cosim path is replaced by the project's root in the same pass.

## Results

The first cut had a smoke deck, `seq_smoke`, which converted x = 55.3 LSB from reset with PWL decisions and compares every pin group 200 ns after each falling edge (reset, cycles 0 to 9 and the next cycle 0). `pin_delay_ns` runs from the clock edge that starts cycle 0 to `samp` at the core pin, each pin loaded by an sg13g2_inv_1 and 2 fF. Mismatch was off. The wall times are of two runs each on the shared machine, and the ngspice run itself took 5.3 s at typical when it was timed alone. The deck was removed after these runs, because no configuration ran it and conv_stair exercises the same bridge from reset at every corner. The table below is kept as the record of its last runs.

| corner | code | failures | pin_delay_ns | `signoff sim` wall time |
|---|---|---|---|---|
| typical | 379 | 0 | 0.536 | 6.1 to 6.8 s |
| slow | 379 | 0 | 0.564 | 5.4 to 6.4 s |
| fast | 379 | 0 | 0.520 | 5.5 to 10.7 s |

`make seq-tb` runs 3308 conversions: the worked cases (codes 0, 324, 379 and 647), a sweep of all 648 codes, two sweeps with ternary errors of +12 and -12 LSB in opposite directions on the two comparators, a sweep with random errors within 12 LSB, and 64 conversions with a forced (1, 0) pair on the last step. It checks the thresholds of both DACs in every cycle against its own converter model, and the code against floor(x) + 324. It printed `failures = 0` with 343 (1, 0) pairs. Three planted slips in copies of the RTL were caught (a wrong digit map, a code offset of one, B1d raised). The reset test printed `reset_unknowns = 0` and `reset_wrong_bits = 0`, and 20 unknowns for a copy with the code reset removed.

`make seq-synth` maps the RTL onto 299 cells with 39 sg13g2_dfrbpq_1 flip-flops (falling edge and set-type registers through inverters), 4176.5 um² in the typical Liberty. Registers that always hold equal values were merged.

## Not done

The synthesised netlist was not simulated, because Icarus stops on the `ifnone` edge paths of the kit's Verilog models. The kit's OpenROAD flow, timing at the slow and fast corners and the `[[fault]]` entry for the logic are not part of this cut.
