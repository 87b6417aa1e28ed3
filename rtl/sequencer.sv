// After reset the sequencer calibrates the capacitor array in six 12-cycle slots (the offset, then
// bits 9 to 5), each a two-cycle precharge and a 10-step search over 32 x b4..b0 + cal, and keeps one
// signed error word per bit in 1/32 LSB. It then converts continuously, 12 cycles a code, while the cal
// code and the two coarse units subtract the summed errors of the bits kept so far. valid pulses for one
// cycle with each new code. A request on bg_req turns the next slot into a background slot, which
// measures the next of the offset and bits 9 to 5 again and averages the result into its word; the
// terms are recomputed from the words at the start of the slot after that.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        bg_req,
    output logic        rst,
    output logic        smp,
    output logic [13:0] dp,
    output logic [13:0] dn,
    output logic [4:0]  cal,
    output logic [9:0]  code,
    output logic        valid,
    output logic        cal_done,
    output logic [49:0] terms,
    output logic [9:0]  result
);

    localparam logic [2:0] SLOT_OFFSET  = 3'd0;
    localparam logic [2:0] SLOT_CONVERT = 3'd6;
    localparam logic [2:0] SLOT_IDLE    = 3'd7;
    localparam logic [3:0] LAST_CYCLE   = 4'd11;

    localparam int SUM_BITS  = 14;
    localparam int WORD_BITS = 14;
    localparam int FINE_BITS = 24;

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
    logic signed [SUM_BITS-1:0] sum;

    // One result word for each measurement (the offset, then bits 9..5): 10 bits of a result and
    // 4 bits of fraction
    logic [5:0][WORD_BITS-1:0]  words;
    logic [2:0]                 background_slot;
    logic                       recompute;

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

    // Terms from the result words, R_k = W_O - W_k: E_9 = R_9 / 2 and E_k = (R_k - sum of the higher
    // terms) / 2 carried exactly, in 1/512 of 1/32 LSB, and rounded half up once at the end. With
    // words that hold no fraction this gives the power-up terms exactly.
    function automatic logic [49:0] recomputed_terms(input logic [5:0][WORD_BITS-1:0] w);
        logic signed [FINE_BITS-1:0] residue [5];
        logic signed [FINE_BITS-1:0] fine [5];
        logic signed [FINE_BITS-1:0] rounded;
        logic [49:0]                 packed_terms;
        for (int k = 0; k < 5; k++)
            residue[k] = $signed({{(FINE_BITS - WORD_BITS){1'b0}}, w[0]}) - $signed({{(FINE_BITS - WORD_BITS){1'b0}}, w[k + 1]});
        // index 0 is bit 9
        fine[0] = residue[0] <<< 4;
        fine[1] = (residue[1] <<< 4) - (residue[0] <<< 3);
        fine[2] = (residue[2] <<< 4) - (residue[1] <<< 3) - (residue[0] <<< 2);
        fine[3] = (residue[3] <<< 4) - (residue[2] <<< 3) - (residue[1] <<< 2) - (residue[0] <<< 1);
        fine[4] = (residue[4] <<< 4) - (residue[3] <<< 3) - (residue[2] <<< 2) - (residue[1] <<< 1) - residue[0];
        for (int k = 0; k < 5; k++) begin
            rounded = (fine[k] + FINE_BITS'(256)) >>> 9;
            packed_terms[(4 - k) * 10 +: 10] = (rounded > 511)  ? 10'h1ff :
                                               (rounded < -512) ? 10'h200 : rounded[9:0];
        end
        return packed_terms;
    endfunction

    // W + (16 X - W) / 16, the division rounded half up
    function automatic logic [WORD_BITS-1:0] averaged(input logic [WORD_BITS-1:0] word, input logic [9:0] measured);
        logic signed [WORD_BITS+1:0] step;
        step = ($signed({2'b00, measured, 4'b0000}) - $signed({2'b00, word}) + (WORD_BITS + 2)'(8)) >>> 4;
        return WORD_BITS'($signed({2'b00, word}) + step);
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
    logic signed [SUM_BITS-1:0] sum_next;
    logic [5:0][WORD_BITS-1:0]  words_next;
    logic [2:0]                 background_slot_next;
    logic                       recompute_next;
    logic [9:0]                 result_next;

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
    logic                       measuring;
    logic [9:0]                 measured;
    logic [9:0]                 offset_result;
    logic [WORD_BITS-1:0]       word_averaged;
    logic [49:0]                terms_recomputed;

    assign converting = (slot == SLOT_CONVERT);
    assign measuring  = (slot <= 3'd5);
    assign bit_index  = LAST_CYCLE - cycle;

    // The search register is the driver pattern while converting and {b4..b0, cal} while calibrating
    assign trial = converting ? dp[9:0] : {dp[4:0], cal};

    assign tested     = 10'd1 << bit_index;
    assign trial_next = (trial & ~tested) | (dec ? 10'd0 : tested) | (tested >> 1);

    // Fields used by the next-state logic, apart so that it reads whole words
    assign trial_high                = trial[9:1];
    assign code_high                 = dp[9:1];
    assign {search_bits, search_cal} = trial_next;

    // Result of a calibration slot, and its word
    assign measured         = {trial_high, ~dec};
    assign offset_result    = words[0][WORD_BITS-1:4];
    assign word_averaged    = averaged(words[slot], measured);
    assign terms_recomputed = recomputed_terms(words);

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
        slot_next            = slot;
        cycle_next           = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
        smp_next             = smp;
        dp_next              = dp;
        cal_next             = cal;
        code_next            = code;
        valid_next           = 1'b0;
        cal_done_next        = cal_done;
        terms_next           = terms;
        sum_next             = sum;
        words_next           = words;
        background_slot_next = background_slot;
        recompute_next       = recompute;
        result_next          = result;

        if (cycle == LAST_CYCLE) begin
            // Last decision of the slot
            if (converting) begin
                code_next  = {code_high, ~dec};
                valid_next = 1'b1;
            end else if (measuring) begin
                result_next = measured;
                if (cal_done) begin
                    words_next[slot] = word_averaged;
                    recompute_next   = 1'b1;
                end else begin
                    words_next[slot] = {measured, 4'b0000};
                    if (slot != SLOT_OFFSET) begin
                        terms_next[(10 - slot - 5) * 10 +: 10] = new_term;
                        sum_next = sum + SUM_BITS'(new_term);
                    end
                    if (slot == 3'd5) cal_done_next = 1'b1;
                end
            end

            // Terms of the words that the slot before last updated
            if (recompute) begin
                terms_next     = terms_recomputed;
                recompute_next = 1'b0;
            end

            // Cycle 0 of the next slot: the power-up order, then conversions with a background slot
            // after any conversion that ends with bg_req high
            if (slot == SLOT_IDLE) begin
                slot_next = SLOT_OFFSET;
            end else if (!cal_done) begin
                slot_next = (slot == 3'd5) ? SLOT_CONVERT : slot + 3'd1;
            end else if (converting && bg_req) begin
                slot_next            = background_slot;
                background_slot_next = (background_slot == 3'd5) ? SLOT_OFFSET : background_slot + 3'd1;
            end else begin
                slot_next = SLOT_CONVERT;
            end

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
            slot            <= SLOT_IDLE;
            cycle           <= LAST_CYCLE;
            reset_phase     <= 1'b0;
            smp             <= 1'b1;
            dp              <= {COARSE_REST, 12'd0};
            cal             <= 5'd16;
            code            <= 10'd0;
            valid           <= 1'b0;
            cal_done        <= 1'b0;
            terms           <= 50'd0;
            sum             <= '0;
            words           <= '0;
            background_slot <= SLOT_OFFSET;
            recompute       <= 1'b0;
            result          <= 10'd0;
        end else begin
            slot            <= slot_next;
            cycle           <= cycle_next;
            reset_phase     <= (cycle_next <= 4'd1);
            smp             <= smp_next;
            dp              <= dp_next;
            cal             <= cal_next;
            code            <= code_next;
            valid           <= valid_next;
            cal_done        <= cal_done_next;
            terms           <= terms_next;
            sum             <= sum_next;
            words           <= words_next;
            background_slot <= background_slot_next;
            recompute       <= recompute_next;
            result          <= result_next;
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
