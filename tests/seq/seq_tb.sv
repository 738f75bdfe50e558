// whirladc sequencer testbench

`timescale 1ns / 1ps

module seq_tb;

    localparam int W [4] = '{216, 72, 24, 8};
    localparam logic [15:0] START_A = 16'h3337;
    localparam logic [15:0] START_B = 16'h3331;
    localparam logic [5:0]  START_BINARY = 6'b100000;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic d1 = 1'b0;
    logic d2 = 1'b0;
    logic db = 1'b0;
    logic samp, en_t, en_b, en_p, valid;
    logic [15:0] a_t, b_t;
    logic [5:0] a_b;
    logic [9:0] code;

    whirladc_seq dut (.*);

    // Fall every 500 ns, starting at 250 ns
    always #250 clk = ~clk;

    int failures = 0;
    int conversions = 0;
    int pairs_high_low = 0;
    int last_code = 0;
    bit code_ready = 1'b0;
    int unsigned lfsr = 32'h1234_5678;

    function automatic int quarters_up(input logic [3:0] group);
        return int'(group[0]) + int'(group[1]) + int'(group[2]) + int'(group[3]);
    endfunction

    // Threshold of a DAC in LSB of x', from its ternary groups and binary bits
    function automatic int ternary_threshold(input logic [15:0] groups);
        int sum = 0;
        for (int k = 0; k < 4; k++)
            sum += (quarters_up(groups[4*k +: 4]) - 2) * W[k] / 2;
        return sum;
    endfunction

    function automatic int binary_threshold(input logic [5:0] bits);
        return 16 * int'(bits[5]) + 8 * int'(bits[4]) + 4 * int'(bits[3]) + 2 * int'(bits[2])
             + int'(bits[1]) - 16;
    endfunction

    function automatic bit legal_group(input logic [3:0] group);
        return group inside {4'b1111, 4'b0111, 4'b0011, 4'b0001, 4'b0000};
    endfunction

    function automatic int random_error();
        lfsr = lfsr * 1664525 + 1013904223;
        return int'(lfsr % 25) - 12;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("seq_tb: FAIL at %0d ns, conversion %0d: %s", $time, conversions, what);
    endtask

    task automatic expect_controls(input logic s, input logic t, input logic b, input string where);
        if ({samp, en_t, en_b, en_p} !== {s, t, b, b})
            fail($sformatf("%s: samp, en_t, en_b, en_p = %b%b%b%b", where, samp, en_t, en_b, en_p));
        if (a_b[0] !== 1'b0)
            fail($sformatf("%s: B1d is up", where));
        for (int k = 0; k < 4; k++) begin
            if (!legal_group(a_t[4*k +: 4]) || !legal_group(b_t[4*k +: 4]))
                fail($sformatf("%s: group T%0d patterns %b, %b", where, k + 1, a_t[4*k +: 4], b_t[4*k +: 4]));
        end
    endtask

    // Run one conversion of x with ternary errors e1 and e2 (LSB) on each step
    task automatic convert(input real x, input int e1 [4], input int e2 [4], input bit force_pair);
        real x_comparator = x + 4.0;
        int centre = 0;
        int search = 16;
        int expected;
        int ideal;

        // Sample
        @(negedge clk);
        #200;
        expect_controls(1'b1, 1'b0, 1'b0, "cycle 0");
        if (a_t !== START_A || b_t !== START_B || a_b !== START_BINARY)
            fail($sformatf("cycle 0: start states a_t %h, b_t %h, a_b %b", a_t, b_t, a_b));
        if (valid !== code_ready)
            fail($sformatf("cycle 0: valid = %b", valid));
        if (code_ready && code !== 10'(last_code))
            fail($sformatf("cycle 0: code %0d, expected %0d", code, last_code));

        // Decide the four ternary steps
        for (int k = 0; k < 4; k++) begin
            int threshold_a, threshold_b, digit;
            @(negedge clk);
            #200;
            expect_controls(1'b0, 1'b1, 1'b0, $sformatf("cycle %0d", k + 1));
            threshold_a = ternary_threshold(a_t) + binary_threshold(a_b);
            threshold_b = ternary_threshold(b_t);
            if (threshold_a != centre + W[k] / 2 || threshold_b != centre - W[k] / 2)
                fail($sformatf("cycle %0d: thresholds %0d, %0d around centre %0d", k + 1,
                               threshold_a, threshold_b, centre));
            if (valid !== 1'b0)
                fail($sformatf("cycle %0d: valid is high", k + 1));
            #100;
            d1 = (x_comparator + real'(e1[k]) > real'(threshold_a));
            d2 = (x_comparator + real'(e2[k]) > real'(threshold_b));
            if (force_pair && k == 3) begin
                d1 = 1'b1;
                d2 = 1'b0;
            end
            if (d1 && !d2)
                pairs_high_low++;
            digit = (d1 && !d2) ? 0 : int'(d1) + int'(d2) - 1;
            centre += digit * W[k];
        end

        // Search the residue
        for (int j = 0; j < 5; j++) begin
            int threshold_a;
            @(negedge clk);
            #200;
            expect_controls(1'b0, 1'b0, 1'b1, $sformatf("cycle %0d", j + 5));
            threshold_a = ternary_threshold(a_t) + binary_threshold(a_b);
            if (threshold_a != centre + search - 16 || ternary_threshold(b_t) != centre)
                fail($sformatf("cycle %0d: DAC A at %0d, DAC B at %0d, centre %0d, trial %0d",
                               j + 5, threshold_a, ternary_threshold(b_t), centre, search));
            #100;
            db = (x_comparator > real'(threshold_a));
            if (!db)
                search -= 16 >> j;
            if (j < 4)
                search += 8 >> j;
        end

        expected = centre + search - 16 + 320;
        expected = (expected < 0) ? 0 : (expected > 647) ? 647 : expected;
        ideal = $rtoi($floor(x)) + 324;
        ideal = (ideal < 0) ? 0 : (ideal > 647) ? 647 : ideal;
        if (!force_pair && expected != ideal)
            fail($sformatf("x = %f: code %0d from the decisions, ideal %0d", x, expected, ideal));
        last_code = expected;
        code_ready = 1'b1;
        conversions++;
    endtask

    int no_error [4] = '{0, 0, 0, 0};
    int high_error [4] = '{12, 12, 12, 12};
    int low_error [4] = '{-12, -12, -12, -12};
    int e1 [4];
    int e2 [4];

    initial begin
        $display("seq_tb: reset");
        repeat (3) @(negedge clk);
        #200;
        if ({samp, en_t, en_b, en_p, valid} !== 5'b0 || code !== 10'd0 || a_t !== START_A
            || b_t !== START_B || a_b !== START_BINARY)
            fail("reset states");
        #50;
        rst_n = 1'b1;

        $display("seq_tb: worked cases");
        convert(-323.5, no_error, no_error, 1'b0);
        convert(0.2, no_error, no_error, 1'b0);
        if (last_code != 324) fail("x = 0.2 does not give 324");
        convert(55.3, no_error, no_error, 1'b0);
        if (last_code != 379) fail("x = 55.3 does not give 379");
        convert(323.5, no_error, no_error, 1'b0);
        if (last_code != 647) fail("x = 323.5 does not give 647");

        $display("seq_tb: sweep without errors");
        for (int n = 0; n < 648; n++)
            convert(-323.7 + real'(n), no_error, no_error, 1'b0);

        $display("seq_tb: sweep with ternary errors of 12 LSB");
        for (int n = 0; n < 648; n++) begin
            convert(-323.3 + real'(n), high_error, low_error, 1'b0);
            convert(-323.6 + real'(n), low_error, high_error, 1'b0);
        end

        $display("seq_tb: sweep with random ternary errors");
        for (int n = 0; n < 2 * 648; n++) begin
            for (int k = 0; k < 4; k++) begin
                e1[k] = random_error();
                e2[k] = random_error();
            end
            convert(-323.9 + 0.5 * real'(n) + 0.01 * real'(n % 7), e1, e2, 1'b0);
        end

        $display("seq_tb: inputs beyond full scale, clamped");
        for (int n = 0; n < 24; n++) begin
            convert(-340.3 + 0.7 * real'(n), high_error, low_error, 1'b0);
            convert(324.2 + 0.7 * real'(n), low_error, high_error, 1'b0);
        end

        $display("seq_tb: forced (1, 0) pairs on the last step");
        for (int n = 0; n < 64; n++)
            convert(-300.45 + 9.5 * real'(n), no_error, no_error, 1'b1);

        // Show that the last code is still presented
        @(negedge clk);
        #200;
        if (valid !== 1'b1 || code !== 10'(last_code))
            fail("final code not presented");

        if (pairs_high_low == 0)
            fail("no (1, 0) pair was produced");
        $display("seq_tb: %0d conversions, %0d (1, 0) pairs", conversions, pairs_high_low);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
