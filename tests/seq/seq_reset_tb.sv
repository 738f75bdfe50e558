// whirladc sequencer reset test

`timescale 1ns / 1ps

module seq_reset_tb;

    logic clk = 1'b1;
    logic rst_n;
    logic d1, d2, db;
    logic samp, en_t, en_b, en_p, valid;
    logic [15:0] a_t, b_t;
    logic [5:0] a_b;
    logic [9:0] code;

    whirladc_seq dut (.*);

    int unknowns = 0;
    int wrong = 0;

    // Count output bits that are x or z, and bits away from their reset state
    task automatic check(input string when);
        logic [53:0] outputs;
        logic [53:0] expected;
        outputs  = {samp, en_t, en_b, en_p, a_t, a_b, b_t, code, valid};
        expected = {4'b0000, 16'h3337, 6'b100000, 16'h3331, 10'd0, 1'b0};
        for (int i = 0; i < 54; i++) begin
            if ($isunknown(outputs[i]))
                unknowns++;
            else if (outputs[i] !== expected[i])
                wrong++;
        end
        $display("seq_reset_tb: %s: outputs %b", when, outputs);
    endtask

    initial begin
        // Leave the decisions unknown, as latches are at power-up
        d1 = 1'bx;
        d2 = 1'bx;
        db = 1'bx;
        rst_n = 1'bx;

        // Assert reset with the clock stopped high
        #20 rst_n = 1'b0;
        #10 check("reset asserted, no clock edge");

        // Clock in reset
        repeat (3) begin
            #250 clk = 1'b0;
            #250 clk = 1'b1;
        end
        check("three clock cycles in reset");

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_wrong_bits = %0d", wrong);
        $finish;
    end

endmodule
