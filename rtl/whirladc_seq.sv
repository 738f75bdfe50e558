// whirladc sequencer

module whirladc_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        d1,
    input  logic        d2,
    input  logic        db,
    output logic        samp,
    output logic        en_t,
    output logic        en_b,
    output logic        en_p,
    output logic [15:0] a_t,
    output logic [5:0]  a_b,
    output logic [15:0] b_t,
    output logic [9:0]  code,
    output logic        valid
);

    localparam logic [3:0] CYCLE_LAST = 4'd9;
    localparam logic [3:0] CYCLE_IDLE = 4'd15;

    // Quarter patterns of one ternary group, quarter 0 in bit 0
    localparam logic [3:0] GROUP_UP     = 4'b1111;
    localparam logic [3:0] GROUP_MID    = 4'b0011;
    localparam logic [3:0] GROUP_DOWN   = 4'b0000;
    localparam logic [3:0] GROUP_STEP_A = 4'b0111;
    localparam logic [3:0] GROUP_STEP_B = 4'b0001;

    localparam logic [15:0] START_A = {GROUP_MID, GROUP_MID, GROUP_MID, GROUP_STEP_A};
    localparam logic [15:0] START_B = {GROUP_MID, GROUP_MID, GROUP_MID, GROUP_STEP_B};

    // B16 held up, every other binary bit low
    localparam logic [5:0] START_BINARY = 6'b100000;

    logic [3:0] cycle;
    logic [3:0] cycle_next;
    logic [3:0] digit_group;
    logic [9:0] code_next;

    assign cycle_next = (cycle >= CYCLE_LAST) ? 4'd0 : cycle + 4'd1;

    // Map a decision pair to a group pattern; the pair (1, 0) counts as a middle digit
    always_comb begin
        if (d1 && d2)
            digit_group = GROUP_UP;
        else if (!d1 && !d2)
            digit_group = GROUP_DOWN;
        else
            digit_group = GROUP_MID;
    end

    // Form the clamped code from the final group patterns and the last binary decision
    function automatic logic signed [11:0] group_shift(input logic up, input logic down,
                                                       input logic signed [11:0] weight);
        return up ? weight : (down ? -weight : 12'sd0);
    endfunction

    logic signed [11:0] centre;
    logic signed [11:0] sum;

    assign centre = group_shift(a_t[3], !a_t[0], 12'sd216) + group_shift(a_t[7], !a_t[4], 12'sd72)
                  + group_shift(a_t[11], !a_t[8], 12'sd24) + group_shift(a_t[15], !a_t[12], 12'sd8);
    assign sum = centre + $signed({7'd0, a_b[5:2], db}) + 12'sd304;
    assign code_next = (sum < 0) ? 10'd0 : (sum > 12'sd647) ? 10'd647 : sum[9:0];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= CYCLE_IDLE;
            samp  <= 1'b0;
            en_t  <= 1'b0;
            en_b  <= 1'b0;
            en_p  <= 1'b0;
            a_t   <= START_A;
            b_t   <= START_B;
            a_b   <= START_BINARY;
            code  <= 10'd0;
            valid <= 1'b0;
        end else begin
            cycle <= cycle_next;
            samp  <= (cycle_next == 4'd0);
            en_t  <= (cycle_next >= 4'd1) && (cycle_next <= 4'd4);
            en_b  <= (cycle_next >= 4'd5);
            en_p  <= (cycle_next >= 4'd5);
            valid <= (cycle == CYCLE_LAST);

            if (cycle == CYCLE_LAST)
                code <= code_next;

            // Write start states for the sample
            if (cycle_next == 4'd0) begin
                a_t <= START_A;
                b_t <= START_B;
                a_b <= START_BINARY;
            end

            case (cycle)
                // Settle ternary group k and open group k + 1
                4'd1: begin
                    a_t[3:0] <= digit_group;
                    b_t[3:0] <= digit_group;
                    a_t[7:4] <= GROUP_STEP_A;
                    b_t[7:4] <= GROUP_STEP_B;
                end
                4'd2: begin
                    a_t[7:4]  <= digit_group;
                    b_t[7:4]  <= digit_group;
                    a_t[11:8] <= GROUP_STEP_A;
                    b_t[11:8] <= GROUP_STEP_B;
                end
                4'd3: begin
                    a_t[11:8]  <= digit_group;
                    b_t[11:8]  <= digit_group;
                    a_t[15:12] <= GROUP_STEP_A;
                    b_t[15:12] <= GROUP_STEP_B;
                end
                4'd4: begin
                    a_t[15:12] <= digit_group;
                    b_t[15:12] <= digit_group;
                end

                // Keep each binary decision and try the next bit
                4'd5: a_b[5:4] <= {db, 1'b1};
                4'd6: a_b[4:3] <= {db, 1'b1};
                4'd7: a_b[3:2] <= {db, 1'b1};
                4'd8: a_b[2:1] <= {db, 1'b1};

                default: ;
            endcase
        end
    end

endmodule
