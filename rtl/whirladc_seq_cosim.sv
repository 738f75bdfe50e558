// whirladc sequencer for d_cosim

// d_cosim numbers each vector from its top bit down, so the first bridge pin of a list is the
// top bit here. The outputs are split in two because the Verilator shim of ngspice builds its
// bit masks from a 32-bit int, which garbles every bit above 31 of one wide vector.
module whirladc_seq_cosim (
    input  logic [4:0]  inputs,
    output logic [25:0] outputs_control,
    output logic [26:0] outputs_result
);

    logic [15:0] a_t;
    logic [5:0]  a_b;
    logic [15:0] b_t;
    logic [9:0]  code;

    whirladc_seq sequencer (
        .clk   (inputs[4]),
        .rst_n (inputs[3]),
        .d1    (inputs[2]),
        .d2    (inputs[1]),
        .db    (inputs[0]),
        .samp  (outputs_control[25]),
        .en_t  (outputs_control[24]),
        .en_b  (outputs_control[23]),
        .en_p  (outputs_control[22]),
        .a_t   (a_t),
        .a_b   (a_b),
        .b_t   (b_t),
        .code  (code),
        .valid (outputs_result[0])
    );

    // Reverse the buses so that pin lists read at0, at1 and onwards
    for (genvar i = 0; i < 16; i++) begin : g_ternary
        assign outputs_control[21 - i] = a_t[i];
        assign outputs_result[26 - i]  = b_t[i];
    end

    for (genvar i = 0; i < 6; i++) begin : g_binary
        assign outputs_control[5 - i] = a_b[i];
    end

    for (genvar i = 0; i < 10; i++) begin : g_code
        assign outputs_result[10 - i] = code[i];
    end

endmodule
