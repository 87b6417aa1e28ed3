// Self-checking bench of the sequencer around a charge-based model of the two arrays, the
// calibration DAC and an ideal comparator. Prints failures and unknown_outputs.

`timescale 1ns / 1ps

module tb_sequencer;

    localparam real PERIOD = 20.833333;
    localparam real VCMT = 0.4;
    localparam real VREF = 1.0;

    logic clk = 0, dec = 0;
    logic rst_n;
    logic rst, smp, valid, cal_done;
    logic [11:0] dp, dn;
    logic [4:0] cal;
    logic [9:0] code;
    logic [49:0] terms;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // array weights in units: [0..9] bits, 10 bt, 11 bs, 12 cal unit
    real weight_p [13];
    real weight_n [13];
    real parasitic = 30.0;
    real vin_p = 0.5, vin_n = 0.5;
    real charge_p, charge_n, top_p, top_n;
    integer failures = 0;
    integer unknown_outputs = 0;

    function automatic real plate(input int index, input logic [11:0] bits, input logic [4:0] cal_code,
                                  input bit negative, input real vin);
        if (index == 12) return negative ? (32 - cal_code) * VREF / 32 : cal_code * VREF / 32;
        if (index == 11) return bits[11] ? VREF : 0.0;
        if (smp) return vin;
        return bits[index] ? VREF : 0.0;
    endfunction

    real total_p, total_n;
    always @* begin
        total_p = 0;
        total_n = 0;
        for (int i = 0; i < 13; i++) begin
            total_p += weight_p[i];
            total_n += weight_n[i];
        end
    end

    // top plates follow the plates while floating and sit at VCMT while rst is high
    real driven_p, driven_n;
    always @* begin
        driven_p = 0;
        driven_n = 0;
        for (int i = 0; i < 13; i++) begin
            driven_p += weight_p[i] * plate(i, dp, cal, 0, vin_p);
            driven_n += weight_n[i] * plate(i, dn, cal, 1, vin_n);
        end
        if (rst !== 1'b0) begin
            charge_p = (total_p + parasitic) * VCMT - driven_p;
            charge_n = (total_n + parasitic) * VCMT - driven_n;
        end
        top_p = (charge_p + driven_p) / (total_p + parasitic);
        top_n = (charge_n + driven_n) / (total_n + parasitic);
    end

    real offset = 0.0;
    always @(negedge clk) dec <= (top_p - top_n + offset) > 0;

    task automatic ideal_array();
        for (int i = 0; i < 10; i++) begin
            weight_p[i] = 1 << i;
            weight_n[i] = 1 << i;
        end
        weight_p[10] = 1; weight_n[10] = 1;
        weight_p[11] = 16; weight_n[11] = 16;
        weight_p[12] = 1; weight_n[12] = 1;
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    function automatic int term(input int k);
        return $signed(terms[10 * (k - 5) +: 10]);
    endfunction

    task automatic calibrate();
        rst_n = 0;
        #(3.3 * PERIOD);
        rst_n = 1;
        fork
            begin
                @(posedge cal_done);
            end
            begin
                #(100 * PERIOD);
                check(0, "calibration did not finish within 100 cycles");
            end
        join_any
        disable fork;
    endtask

    // one conversion of a differential input; returns the code
    task automatic convert(input real differential, output int result);
        do @(posedge clk); while (smp !== 1'b1);
        vin_p = 0.5 + differential / 2;
        vin_n = 0.5 - differential / 2;
        @(posedge valid);
        result = code;
    endtask

    function automatic int ideal_code(input real differential);
        int value = $floor((differential + 1.0) * 512.0);
        return value < 0 ? 0 : value > 1023 ? 1023 : value;
    endfunction

    // codes against the ideal once the mean error (the comparator's offset) is removed
    task automatic sweep(input string name, input int points, input int tolerance);
        int result, worst = 0, shift;
        int errors [];
        bit held [];
        real mean = 0;
        int counted = 0;
        errors = new[points];
        held = new[points];
        for (int n = 0; n < points; n++) begin
            real differential = -0.995 + 1.99 * n / (points - 1) + 0.0003;
            convert(differential, result);
            // codes held at either end by the offset are left out
            held[n] = result == 0 || result == 1023;
            errors[n] = result - ideal_code(differential);
            if (!held[n]) begin
                mean += errors[n];
                counted++;
            end
        end
        mean = mean / counted;
        shift = $rtoi(mean < 0 ? mean - 0.5 : mean + 0.5);
        foreach (errors[n]) if (!held[n]) begin
            int error = errors[n] - shift;
            if (error < 0) error = -error;
            if (error > worst) worst = error;
        end
        $display("%s: worst code error %0d over %0d inputs after an offset of %0d codes", name, worst, points, shift);
        check(worst <= tolerance, {name, ": codes off by more than the tolerance"});
    endtask

    task automatic no_unknowns(input string when);
        #1;
        // one call a signal: Icarus misjudges $isunknown on a wide concatenation
        if ($isunknown(rst) || $isunknown(smp) || $isunknown(dp) || $isunknown(dn) || $isunknown(cal) ||
            $isunknown(code) || $isunknown(valid) || $isunknown(cal_done) || $isunknown(terms)) begin
            unknown_outputs++;
            $display("UNKNOWN outputs %s: rst %b smp %b dn %b dp %b cal %b code %b valid %b done %b terms %b",
                     when, rst, smp, dn, dp, cal, code, valid, cal_done, terms);
        end
    endtask

    initial begin
        int result;
        ideal_array();
        rst_n = 0;

        // reset: every output known and at its reset value
        #1;
        no_unknowns("in reset");
        check(rst === 1 && smp === 1 && dp === 0 && dn === 12'hfff && cal_done === 0, "reset values");

        // ideal array: terms near zero, codes ideal
        calibrate();
        no_unknowns("after calibration");
        for (int k = 9; k >= 5; k--) check(term(k) >= -1 && term(k) <= 1, $sformatf("ideal term %0d = %0d", k, term(k)));
        sweep("ideal", 200, 1);

        // bit 9 one unit heavier on both sides must read E_9 = +16 +/- 2, and convert right
        weight_p[9] = 513; weight_n[9] = 513;
        calibrate();
        $display("heavy bit 9: E_9 = %0d", term(9));
        check(term(9) >= 14 && term(9) <= 18, "heavy bit 9 term");
        sweep("heavy bit 9", 200, 1);

        // light bits of mixed sign and a comparator offset of 8 mV
        ideal_array();
        weight_p[9] = 511.6; weight_n[9] = 512.2;
        weight_p[8] = 256.3; weight_n[8] = 255.8;
        weight_p[7] = 128.2; weight_n[7] = 127.9;
        weight_p[6] = 63.8;  weight_n[6] = 64.1;
        offset = 0.008;
        calibrate();
        $display("mixed errors: E = %0d %0d %0d %0d %0d", term(9), term(8), term(7), term(6), term(5));
        // E_9 is 8 times the sum of both sides' errors in units, here -0.2
        check(term(9) >= -4 && term(9) <= 0, "mixed errors: E_9");
        sweep("mixed errors", 200, 1);
        offset = 0.0;

        // reset in the middle of calibration, then in the middle of a conversion
        ideal_array();
        rst_n = 0; #(3.3 * PERIOD); rst_n = 1;
        #(30 * PERIOD);
        calibrate();
        no_unknowns("after a reset during calibration");
        convert(0.3, result);
        #(5 * PERIOD);
        calibrate();
        convert(0.3, result);
        convert(0.3, result);
        check(result == ideal_code(0.3) || result == ideal_code(0.3) + 1 || result == ideal_code(0.3) - 1,
              "conversion after a reset during a conversion");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

    initial begin
        #(200000 * PERIOD);
        $display("failures = 1");
        $display("unknown_outputs = 0");
        $fatal(1, "bench timed out");
    end

endmodule
