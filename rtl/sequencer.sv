// slical sequencer: calibration at reset, then back-to-back conversions.
// After reset it runs six 12-cycle slots (offset, then bits 9 to 5), each a precharge and a
// 10-step search over X = 32 * coarse + cal, and stores each bit's error as a signed word in
// 1/32 LSB. It then converts continuously, 12 cycles a code, adding the stored errors of the
// bits tested so far to the calibration DAC code before each decision.

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    output logic        rst,
    output logic        smp,
    output logic [11:0] dp,
    output logic [11:0] dn,
    output logic [4:0]  cal,
    output logic [9:0]  code,
    output logic        valid,
    output logic        cal_done,
    output logic [49:0] terms
);

    localparam int CYCLES = 12;
    localparam int SLOTS = 6;
    localparam logic [4:0] CAL_MID = 5'd16;

    // reset release synchroniser
    logic [1:0] sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    wire run = sync[1];

    // state
    logic        active;          // first slot has started
    logic [3:0]  cycle;
    logic [2:0]  slot;
    logic        converting;
    logic [9:0]  kept;            // decided bits of X or of the code
    logic [9:0]  offset_x;
    logic [49:0] error;           // E_9 in the top word down to E_5
    logic signed [11:0] sum;       // errors of the bits decided 1 so far

    // next state
    logic [3:0]  cycle_next;
    logic [2:0]  slot_next;
    logic        converting_next;
    logic [9:0]  kept_next;
    logic [9:0]  offset_x_next;
    logic [49:0] error_next;
    logic signed [11:0] sum_next;
    logic [9:0]  code_next;
    logic        valid_next;

    // the decision registered at this edge belongs to the bit tested in the ending cycle
    wire         deciding = active && cycle >= 4'd2;
    wire  [3:0]  tested = 4'd11 - cycle;
    wire  [9:0]  trial_bit = 10'd1 << tested;
    wire  [9:0]  result = dec ? kept : (kept | trial_bit);
    wire         last = active && cycle == 4'd11;

    function automatic logic signed [9:0] saturate(input logic signed [12:0] value);
        if (value > 13'sd511) return 10'sd511;
        if (value < -13'sd512) return -10'sd512;
        return value[9:0];
    endfunction

    // E_k from the packed words, k = 9 .. 5; zero for bits without a term
    function automatic logic signed [11:0] error_of(input logic [3:0] bit_index, input logic [49:0] words);
        logic signed [9:0] word;
        if (bit_index < 4'd5) return 12'sd0;
        word = words[10 * (bit_index - 4'd5) +: 10];
        return 12'(word);
    endfunction

    // E_k = (R_k - sum of E_i for i > k) / 2, rounded half up
    logic signed [12:0] residual;
    logic signed [12:0] higher;
    always_comb begin
        higher = '0;
        for (int bit_index = 9; bit_index > 5; bit_index--)
            if (bit_index > 10 - int'(slot)) higher += 13'(error_of(4'(bit_index), error));
        residual = 13'($signed({1'b0, offset_x})) - 13'($signed({1'b0, result})) - higher;
    end

    always_comb begin
        cycle_next = (!active || last) ? 4'd0 : cycle + 4'd1;
        slot_next = slot;
        converting_next = converting;
        kept_next = kept;
        offset_x_next = offset_x;
        error_next = error;
        sum_next = sum;
        code_next = code;
        valid_next = 1'b0;

        if (deciding) kept_next = result;

        if (!converting && last) begin
            if (slot == 3'd0) offset_x_next = result;
            else error_next[10 * (3'd5 - slot) +: 10] = saturate((residual + 13'sd1) >>> 1);
            if (slot == 3'(SLOTS - 1)) converting_next = 1'b1;
            else slot_next = slot + 3'd1;
        end

        if (converting && deciding && !dec)
            sum_next = sum + error_of(tested, error);

        if (converting && last) begin
            code_next = result;
            valid_next = 1'b1;
        end

        if (last) begin
            kept_next = '0;
            sum_next = '0;
        end
    end

    // outputs of the cycle that starts at this edge
    logic        smp_next;
    logic [11:0] dp_next;
    logic [4:0]  cal_next;
    logic signed [11:0] cal_sum;
    logic [4:0]  bit_under_test;
    logic [9:0]  x;

    always_comb begin
        smp_next = 1'b0;
        dp_next = '0;
        cal_next = CAL_MID;
        cal_sum = '0;
        bit_under_test = 5'd11 - 5'(cycle_next);
        x = '0;

        if (converting_next) begin
            if (cycle_next < 4'd2) begin
                smp_next = 1'b1;
            end else begin
                dp_next[9:0] = kept_next | (10'd1 << bit_under_test);
                cal_sum = sum_next + error_of(bit_under_test[3:0], error_next);
                if (cal_sum > 12'sd16) cal_next = 5'd0;
                else if (cal_sum < -12'sd15) cal_next = 5'd31;
                else cal_next = 5'(12'sd16 - cal_sum);
            end
        end else begin
            x = (cycle_next < 4'd2) ? 10'd512 : (kept_next | (10'd1 << bit_under_test));
            cal_next = (cycle_next < 4'd2) ? 5'd0 : x[4:0];
            dp_next[4:0] = (cycle_next < 4'd2 && slot_next != 3'd0) ? 5'b11111 : x[9:5];
            if (slot_next == 3'd0) begin
                dp_next[11] = 1'b1;                              // bs stays up
            end else if (cycle_next < 4'd2) begin
                dp_next[11] = 1'b1;                              // bs up for the swap
                dp_next[10] = 1'b1;                              // bt and every bit below k
                for (int b = 5; b < 10; b++)
                    if (b < 10 - int'(slot_next)) dp_next[b] = 1'b1;
            end else begin
                dp_next[10 - slot_next] = 1'b1;                  // bit k alone
            end
        end
    end

    // rst rises with cycle 0 and falls in mid-cycle 1, half a cycle before anything else moves
    logic reset_early;
    logic reset_late;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_early <= 1'b1;
        else reset_early <= !run || cycle_next < 4'd2;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_late <= 1'b0;
        else reset_late <= active && cycle == 4'd1;
    assign rst = reset_early && !reset_late;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            cycle <= 4'd0;
            slot <= 3'd0;
            converting <= 1'b0;
            kept <= '0;
            offset_x <= '0;
            error <= '0;
            sum <= '0;
            code <= '0;
            valid <= 1'b0;
            cal_done <= 1'b0;
            smp <= 1'b1;
            dp <= '0;
            dn <= '1;
            cal <= CAL_MID;
        end else if (run) begin
            active <= 1'b1;
            cycle <= cycle_next;
            slot <= slot_next;
            converting <= converting_next;
            kept <= kept_next;
            offset_x <= offset_x_next;
            error <= error_next;
            sum <= sum_next;
            code <= code_next;
            valid <= valid_next;
            cal_done <= converting_next;
            smp <= smp_next;
            dp <= dp_next;
            dn <= ~dp_next;
            cal <= cal_next;
        end
    end

    assign terms = error;

endmodule
