// After reset the sequencer calibrates the capacitor array in six 12-cycle slots (the offset, then
// bits 9 to 5), each a two-cycle precharge and a 10-step search over 32 x b4..b0 + cal, and keeps one
// signed error word per bit in 1/32 LSB. It then converts continuously, 12 cycles a code, while the cal
// code and the two coarse units subtract the summed errors of the bits kept so far. valid pulses for one
// cycle with each new code.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    output logic        rst,
    output logic        smp,
    output logic [13:0] dp,
    output logic [13:0] dn,
    output logic [4:0]  cal,
    output logic [9:0]  code,
    output logic        valid,
    output logic        cal_done,
    output logic [49:0] terms
);

    localparam logic [2:0] SLOT_OFFSET  = 3'd0;
    localparam logic [2:0] SLOT_CONVERT = 3'd6;
    localparam logic [2:0] SLOT_IDLE    = 3'd7;
    localparam logic [3:0] LAST_CYCLE   = 4'd11;

    localparam int SUM_BITS = 14;

    // dp and dn are {qb, qa, bs, bt, b9..b0}; the coarse units rest with qa up and qb down on P
    localparam logic [1:0] COARSE_REST = 2'b01;
    localparam logic [1:0] COARSE_DOWN = 2'b00;
    localparam logic [1:0] COARSE_UP   = 2'b11;
    localparam logic signed [SUM_BITS-1:0] SUM_LOW  = -47;
    localparam logic signed [SUM_BITS-1:0] SUM_HIGH = 48;

    // Reset synchroniser
    logic [1:0] sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign run_n = sync[1];

    // State
    logic [2:0]                 slot;
    logic [3:0]                 cycle;
    logic                       reset_phase;
    logic                       reset_end;
    logic [9:0]                 offset_result;
    logic signed [SUM_BITS-1:0] sum;

    // Helpers
    function automatic logic signed [9:0] term(input logic [49:0] words, input int k);
        return words[(k - 5) * 10 +: 10];
    endfunction

    // Correction of a running sum S in 1/32 LSB: {qb, qa, cal code}
    // The coarse units take q = (S + 15) >>> 5, so the remainder r = S - 32q runs from -15 to +16
    // and the cal code 16 - r always fits in five bits. Sums beyond the range are clipped.
    function automatic logic [6:0] correction(input logic signed [SUM_BITS-1:0] sum_in);
        logic signed [SUM_BITS-1:0] clipped;
        logic signed [SUM_BITS-1:0] coarse;
        logic signed [SUM_BITS-1:0] remainder;
        logic [4:0]                 code_value;
        logic [1:0]                 units;
        clipped    = (sum_in < SUM_LOW) ? SUM_LOW : (sum_in > SUM_HIGH) ? SUM_HIGH : sum_in;
        coarse     = (clipped + SUM_BITS'(15)) >>> 5;
        remainder  = clipped - (coarse <<< 5);
        code_value = 5'(SUM_BITS'(16) - remainder);
        units      = (coarse > 0) ? COARSE_DOWN : (coarse < 0) ? COARSE_UP : COARSE_REST;
        return {units, code_value};
    endfunction

    // E_k = (R_k - sum of the higher terms) / 2, rounded to nearest with halves going up
    function automatic logic signed [9:0] error_term(input logic [9:0] offset_x, input logic [9:0] bit_x,
                                                     input logic signed [SUM_BITS-1:0] higher);
        logic signed [SUM_BITS-1:0] residue;
        logic signed [SUM_BITS-1:0] half;
        residue = $signed({4'b0, offset_x}) - $signed({4'b0, bit_x}) - higher;
        half = (residue + SUM_BITS'(1)) >>> 1;
        if (half > 511)       return 10'h1ff;
        else if (half < -512) return 10'h200;
        else                  return half[9:0];
    endfunction

    function automatic logic [13:0] precharge_pattern(input logic [2:0] s);
        logic [9:0] bits;
        if (s == SLOT_OFFSET) return {COARSE_REST, 1'b1, 1'b0, 10'b00000_10000};
        bits = (10'd1 << (10 - s)) - 10'd1;
        return {COARSE_REST, 1'b1, 1'b1, bits};
    endfunction

    function automatic logic [13:0] search_pattern(input logic [2:0] s);
        if (s == SLOT_OFFSET) return {COARSE_REST, 1'b1, 1'b0, 10'b00000_10000};
        return {COARSE_REST, 1'b0, 1'b0, (10'd1 << (10 - s)) | 10'b00000_10000};
    endfunction

    // Next state
    logic [2:0]                 slot_next;
    logic [3:0]                 cycle_next;
    logic                       smp_next;
    logic [13:0]                dp_next;
    logic [4:0]                 cal_next;
    logic [9:0]                 code_next;
    logic                       valid_next;
    logic                       cal_done_next;
    logic [49:0]                terms_next;
    logic [9:0]                 offset_result_next;
    logic signed [SUM_BITS-1:0] sum_next;

    logic                       converting;
    logic [3:0]                 bit_index;
    logic [9:0]                 trial;
    logic [9:0]                 trial_next;
    logic [8:0]                 trial_high;
    logic [8:0]                 code_high;
    logic [4:0]                 search_bits;
    logic [4:0]                 search_cal;
    logic [9:0]                 tested;
    logic signed [9:0]          term_now;
    logic signed [9:0]          term_following;
    logic [6:0]                 correction_kept;
    logic [6:0]                 correction_dropped;
    logic signed [9:0]          new_term_kept;
    logic signed [9:0]          new_term_dropped;
    logic signed [9:0]          new_term;

    assign converting = (slot == SLOT_CONVERT);
    assign bit_index  = LAST_CYCLE - cycle;

    // The search register is the driver pattern while converting and {b4..b0, cal} while calibrating
    assign trial = converting ? dp[9:0] : {dp[4:0], cal};

    assign tested     = 10'd1 << bit_index;
    assign trial_next = (trial & ~tested) | (dec ? 10'd0 : tested) | (tested >> 1);

    // Fields used by the next-state logic, apart so that it reads whole words
    assign trial_high                = trial[9:1];
    assign code_high                 = dp[9:1];
    assign {search_bits, search_cal} = trial_next;

    // Correction for the bit under test and the next one
    always_comb begin
        term_now       = 10'sd0;
        term_following = 10'sd0;
        for (int k = 5; k <= 9; k++) begin
            if (bit_index == k)     term_now       = term(terms, k);
            if (bit_index == k + 1) term_following = term(terms, k);
        end
    end

    // Both outcomes are prepared from registered values so that dec only steers a multiplexer
    assign correction_kept    = correction(sum + SUM_BITS'(term_now) + SUM_BITS'(term_following));
    assign correction_dropped = correction(sum + SUM_BITS'(term_following));

    assign new_term_kept    = error_term(offset_result, {trial_high, 1'b1}, sum);
    assign new_term_dropped = error_term(offset_result, {trial_high, 1'b0}, sum);
    assign new_term         = dec ? new_term_dropped : new_term_kept;

    always_comb begin
        slot_next          = slot;
        cycle_next         = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
        smp_next           = smp;
        dp_next            = dp;
        cal_next           = cal;
        code_next          = code;
        valid_next         = 1'b0;
        cal_done_next      = cal_done;
        terms_next         = terms;
        offset_result_next = offset_result;
        sum_next           = sum;

        if (cycle == LAST_CYCLE) begin
            // Last decision of the slot
            if (slot == SLOT_OFFSET) begin
                offset_result_next = {trial_high, ~dec};
            end else if (converting) begin
                code_next  = {code_high, ~dec};
                valid_next = 1'b1;
            end else if (slot != SLOT_IDLE) begin
                terms_next[(10 - slot - 5) * 10 +: 10] = new_term;
                sum_next = sum + SUM_BITS'(new_term);
                if (slot == 3'd5) cal_done_next = 1'b1;
            end

            // Cycle 0 of the next slot
            slot_next = (slot == SLOT_IDLE) ? SLOT_OFFSET :
                        (slot >= 3'd5)      ? SLOT_CONVERT : slot + 3'd1;
            if (slot_next == SLOT_CONVERT) begin
                smp_next = 1'b1;
                dp_next  = {COARSE_REST, 12'd0};
                cal_next = 5'd16;
            end else begin
                smp_next = 1'b0;
                dp_next  = precharge_pattern(slot_next);
                cal_next = 5'd0;
            end
        end else if (cycle == 4'd1) begin
            // Start of the search
            smp_next = 1'b0;
            if (converting) begin
                {dp_next[13:12], cal_next} = correction(SUM_BITS'(term(terms, 9)));
                dp_next[11:0] = {2'b00, 10'b10000_00000};
                sum_next = '0;
            end else begin
                dp_next  = search_pattern(slot);
                cal_next = 5'd0;
            end
        end else if (cycle >= 4'd2) begin
            // One successive-approximation step
            if (converting) begin
                dp_next[9:0]              = trial_next;
                {dp_next[13:12], cal_next} = dec ? correction_dropped : correction_kept;
                if (!dec) sum_next = sum + SUM_BITS'(term_now);
            end else begin
                dp_next[4:0] = search_bits;
                cal_next     = search_cal;
            end
        end
    end

    // Registers
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            slot          <= SLOT_IDLE;
            cycle         <= LAST_CYCLE;
            reset_phase   <= 1'b0;
            smp           <= 1'b1;
            dp            <= {COARSE_REST, 12'd0};
            cal           <= 5'd16;
            code          <= 10'd0;
            valid         <= 1'b0;
            cal_done      <= 1'b0;
            terms         <= 50'd0;
            offset_result <= 10'd0;
            sum           <= '0;
        end else begin
            slot          <= slot_next;
            cycle         <= cycle_next;
            reset_phase   <= (cycle_next <= 4'd1);
            smp           <= smp_next;
            dp            <= dp_next;
            cal           <= cal_next;
            code          <= code_next;
            valid         <= valid_next;
            cal_done      <= cal_done_next;
            terms         <= terms_next;
            offset_result <= offset_result_next;
            sum           <= sum_next;
        end
    end

    // Top-plate reset
    // rst rises with cycle 0 and falls on the falling edge in cycle 1. Only one input of the AND moves
    // at each edge, and the other one holds it at its controlling value, so rst cannot glitch.
    // rst stays low in reset, because the reset switch's gate booster charges only while rst is low
    // and the first precharge after reset must already settle the top plates.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) reset_end <= 1'b0;
        else        reset_end <= (cycle == 4'd1);

    assign rst = reset_phase & ~reset_end;
    assign dn  = ~dp;

endmodule
