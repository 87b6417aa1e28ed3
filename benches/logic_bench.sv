// Self-checking testbench of the sequencer inside the converter model, driven by a check list

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 20.833333;
    localparam real COMMON_MODE = 0.5;
    localparam int  CAL_CYCLES = 75;
    localparam int  CAL_LIMIT = 96;
    localparam int  CONVERSION_LIMIT = 30;
    localparam int  MIN_SWEEP_CODES = 1000;
    localparam logic [13:0] AT_REST = 14'b01_00_0000000000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        noisy = 1'b0;
    logic        bg_req = 1'b0;
    real         vinp = COMMON_MODE;
    real         vinn = COMMON_MODE;
    logic [9:0]  code;
    logic        valid;
    logic        cal_done;
    logic [49:0] terms;
    logic [9:0]  result;

    slical_model converter (.*);

    always #(PERIOD / 2) clk = ~clk;

    string  case_name = "";
    integer failures = 0;
    integer unknown_outputs = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s: %s", $realtime, case_name, message);
    endtask

    // Sequencer outputs
    function automatic logic [106:0] outputs();
        return {converter.rst, converter.smp, converter.dp, converter.dn, converter.cal, code, valid, cal_done, terms, result};
    endfunction

    logic checking = 1'b0;

    always @(posedge clk or negedge clk) if (checking) begin
        logic [106:0] snapshot;
        #1 snapshot = outputs();
        if ($isunknown(snapshot)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("UNKNOWN at %0.1f ns: %b", $realtime, snapshot);
        end
        if (converter.dn !== ~converter.dp) fail("dn is not the complement of dp");
    end

    // rst rises with a rising edge and falls with a falling one, 1.5 cycles later
    realtime rst_rise_time;
    logic    rst_rise_clocked = 1'b0;

    always @(posedge converter.rst) begin
        rst_rise_time = $realtime;
        rst_rise_clocked = rst_n;
        if (checking && rst_n && clk !== 1'b1) fail("rst rose away from a rising edge");
    end

    always @(negedge rst_n) rst_rise_clocked = 1'b0;

    always @(negedge converter.rst) if (checking && rst_rise_clocked) begin
        if (clk !== 1'b0) fail("rst fell away from a falling edge");
        if ($realtime - rst_rise_time > 1.5 * PERIOD + 0.01 || $realtime - rst_rise_time < 1.5 * PERIOD - 0.01)
            fail($sformatf("rst was high for %0.2f ns", $realtime - rst_rise_time));
    end

    // Slot monitor
    // Every slot starts where rst rises, a conversion with smp high and a calibration slot with smp
    // low. Once cal_done is high a calibration slot is a background slot: it must follow a
    // conversion that ended with bg_req high, never another background slot, and measure the
    // offset and bits 9 to 5 in turn from the offset after every reset. A conversion that ended
    // with bg_req high must be followed by one, and the end of a background slot loads its result
    // and gives no valid pulse.
    localparam int NO_SLOT = -1;
    localparam int CONVERSION = 6;

    int   background_order = 0;
    int   previous_slot = NO_SLOT;
    int   expected_results [6];
    bit   results_known = 1'b0;
    logic request_sampled = 1'b0;

    function automatic logic [13:0] precharge(input int measurement);
        if (measurement == 0) return 14'b01_10_0000010000;
        return {2'b01, 2'b11, 10'((1 << (10 - measurement)) - 1)};
    endfunction

    always @(posedge clk) request_sampled = bg_req;

    always @(negedge rst_n) begin
        background_order = 0;
        previous_slot = NO_SLOT;
    end

    always @(posedge converter.rst) if (checking && rst_n) begin
        #0.5;
        if (previous_slot != NO_SLOT && previous_slot != CONVERSION) begin
            if (valid !== 1'b0) fail("valid pulsed at the end of a background slot");
            if (results_known && result !== 10'(expected_results[previous_slot]))
                fail($sformatf("background slot %0d gave result %0d, not %0d", previous_slot, result,
                               expected_results[previous_slot]));
        end
        if (converter.smp === 1'b1) begin
            if (previous_slot == CONVERSION && request_sampled) fail("a request after a conversion was ignored");
            previous_slot = CONVERSION;
        end else if (cal_done === 1'b1) begin
            if (previous_slot != CONVERSION) fail("a background slot does not follow a conversion");
            if (!request_sampled) fail("a background slot without a request");
            if (converter.dp !== precharge(background_order))
                fail($sformatf("background slot precharges %b, not measurement %0d", converter.dp, background_order));
            previous_slot = background_order;
            background_order = (background_order + 1) % 6;
        end else begin
            previous_slot = NO_SLOT;
        end
    end

    task automatic check_reset_values();
        if (converter.rst !== 1'b0 || converter.smp !== 1'b1 || converter.dp !== AT_REST ||
            converter.dn !== ~AT_REST || converter.cal !== 5'd16 || code !== 10'd0 || valid !== 1'b0 ||
            cal_done !== 1'b0 || terms !== 50'd0 || result !== 10'd0)
            fail($sformatf("outputs in reset are %b", outputs()));
    endtask

    // Reset and calibration
    int  cal_cycles;
    int  expected_terms [5];
    bit  aligned = 1'b0;

    function automatic int term(input int k);
        return $signed(terms[(k - 5) * 10 +: 10]);
    endfunction

    task automatic release_reset();
        @(negedge clk);
        #3 rst_n = 1'b1;
    endtask

    task automatic calibrate();
        aligned = 1'b0;
        rst_n = 1'b0;
        #1 check_reset_values();
        repeat (2) @(negedge clk);
        check_reset_values();
        release_reset();
        cal_cycles = 0;
        while (cal_done !== 1'b1) begin
            @(posedge clk);
            cal_cycles++;
            #1;
            if (cal_cycles > CAL_LIMIT) begin
                fail("calibration did not finish");
                return;
            end
        end
        if (cal_cycles != CAL_CYCLES) fail($sformatf("calibration took %0d cycles, not %0d", cal_cycles, CAL_CYCLES));
        $display("%s: cal_cycles %0d, E9..E5 %0d %0d %0d %0d %0d", case_name, cal_cycles,
                 term(9), term(8), term(7), term(6), term(5));
        for (int k = 9; k >= 5; k--)
            if (term(k) != expected_terms[9 - k])
                fail($sformatf("E%0d = %0d, not %0d", k, term(k), expected_terms[9 - k]));

        // cal_done rises with smp, at the start of the first conversion
        aligned = (converter.smp === 1'b1);
    endtask

    // Conversions
    // Each one starts at the edge that begins a sampling phase and ends at the next one, where the
    // next input is applied before rst falls.
    task automatic convert(input real differential, output int converted, input bit request = 1'b0);
        int cycles;
        converted = -1;
        cycles = 0;
        while (!aligned) begin
            @(posedge clk);
            #1 aligned = (converter.smp === 1'b1 && converter.rst === 1'b1);
            if (++cycles > CONVERSION_LIMIT) begin
                fail("no conversion started");
                return;
            end
        end
        vinp = COMMON_MODE + differential / 2.0;
        vinn = COMMON_MODE - differential / 2.0;
        bg_req = request;
        aligned = 1'b0;
        cycles = 0;
        do begin
            @(posedge clk);
            #1;
            if (++cycles > CONVERSION_LIMIT) begin
                fail($sformatf("no code for %+0.6f V", differential));
                bg_req = 1'b0;
                return;
            end
        end while (valid !== 1'b1);
        converted = code;
        bg_req = 1'b0;

        // The code loads on the first edge of the next slot, which is a conversion unless one was requested
        aligned = (converter.smp === 1'b1 && converter.rst === 1'b1);
        if (aligned == request) fail($sformatf("the slot after a conversion %s", request ? "converts" : "does not convert"));
    endtask

    task automatic check_code(input real differential, input int expected, input bit request = 1'b0);
        int converted;
        convert(differential, converted, request);
        if (converted != expected) fail($sformatf("%+0.9f V gives code %0d, not %0d", differential, converted, expected));
    endtask

    // Background rounds: conversions of one input with bg_req high, six background slots a round,
    // then two plain conversions so that the terms recomputed from the last update are in place
    task automatic background_rounds(input int rounds, input real differential, input int expected);
        for (int slot = 0; slot < 6 * rounds; slot++) check_code(differential, expected, 1'b1);
        repeat (2) check_code(differential, expected);
    endtask

    // The parameters of another array, loaded by every model block
    task automatic replace_array(input string name);
        bit loaded;
        converter.load_parameters(name, loaded);
        if (!loaded) $fatal(1, "logic_bench: cannot open %s", name);
    endtask

    // Icarus takes no unpacked array as a task port, so the wanted terms are the bench's own
    int wanted_terms [5];

    task automatic check_terms(input int tolerance);
        for (int k = 9; k >= 5; k--)
            if (term(k) > wanted_terms[9 - k] + tolerance || term(k) < wanted_terms[9 - k] - tolerance)
                fail($sformatf("E%0d = %0d, not %0d within %0d", k, term(k), wanted_terms[9 - k], tolerance));
    endtask

    // Correction split
    // The coarse units and the cal code together must stand for the clipped sum, in 1/32 LSB
    task automatic check_correction(input int sum);
        logic [6:0] word;
        int         clipped, coarse, represented;
        word = converter.sequencer.correction(14'(sum));
        clipped = (sum < -47) ? -47 : (sum > 48) ? 48 : sum;
        case (word[6:5])
            2'b01:   coarse = 0;
            2'b00:   coarse = 1;
            2'b11:   coarse = -1;
            default: coarse = 99;
        endcase
        represented = 32 * coarse + 16 - int'(word[4:0]);
        if (represented != clipped)
            fail($sformatf("sum %0d gives coarse units %b and cal code %0d", sum, word[6:5], word[4:0]));
    endtask

    // Transfer sweep
    // A step checked on both sides is taken at the reference's input for the DNL.
    real edge_volts [1024];
    bit  edge_known [1024];

    task automatic check_transition(input real volts, input real delta, input int below, input int above);
        int low, high;
        convert(volts - delta, low);
        convert(volts + delta, high);
        if (low != below || high != above) begin
            fail($sformatf("step at %+0.9f V gives codes %0d and %0d, not %0d and %0d", volts, low, high, below, above));
            return;
        end
        for (int c = below + 1; c <= above; c++) begin
            edge_volts[c] = volts;
            edge_known[c] = 1'b1;
        end
    endtask

    task automatic transfer_dnl(output real dnl, output int measured);
        int  first, last;
        real mean, error;
        first = 0;
        last = 0;
        for (int c = 1; c < 1024; c++) if (edge_known[c]) begin
            if (first == 0) first = c;
            last = c;
        end
        dnl = 0.0;
        measured = 0;
        if (last <= first) return;
        mean = (edge_volts[last] - edge_volts[first]) / (last - first);
        for (int c = first; c < last; c++) if (edge_known[c] && edge_known[c + 1]) begin
            error = (edge_volts[c + 1] - edge_volts[c]) / mean - 1.0;
            if (error < 0.0) error = -error;
            if (error > dnl) dnl = error;
            measured++;
        end
    endtask

    task automatic check_dnl(input string name, input real limit);
        real dnl;
        int  measured;
        transfer_dnl(dnl, measured);
        $display("%s: dnl %0.4f LSB over %0d codes, %s %0.4f LSB", case_name, dnl, measured, name, limit);
        if (measured < MIN_SWEEP_CODES) fail($sformatf("the sweep measured only %0d codes", measured));
        else if (dnl >= limit) fail($sformatf("DNL of %0.4f LSB is not below the %s %0.4f LSB", dnl, name, limit));
    endtask

    // Resets
    task automatic reset_in_calibration();
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        release_reset();
        repeat (40) @(posedge clk);
        #7 rst_n = 1'b0;
        #1 check_reset_values();
        aligned = 1'b0;
    endtask

    task automatic reset_in_background(input real differential, input int expected);
        check_code(differential, expected, 1'b1);
        repeat (4) @(posedge clk);
        #4 rst_n = 1'b0;
        #1 check_reset_values();
        aligned = 1'b0;
    endtask

    task automatic reset_in_conversion(input real differential, input int expected);
        check_code(differential, expected);
        repeat (6) @(posedge clk);
        #4 rst_n = 1'b0;
        #1 check_reset_values();
        aligned = 1'b0;
    endtask

    // Check list
    string  checks_name;
    integer check_file;
    string  command;
    real    volts, delta, limit;
    int     expected, below, above, read, rounds, tolerance;
    string  replacement;
    int     checks_run = 0;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_bench: no +case=NAME");
        if (!$value$plusargs("checks=%s", checks_name)) $fatal(1, "logic_bench: no +checks=FILE");
        check_file = $fopen(checks_name, "r");
        if (check_file == 0) $fatal(1, "logic_bench: cannot open %s", checks_name);
        foreach (edge_known[c]) edge_known[c] = 1'b0;

        // Reset from power-up
        rst_n = 1'b0;
        checking = 1'b1;
        #0.5 check_reset_values();

        // Icarus cannot take a string as a case expression, hence the chain of ifs
        while ($fscanf(check_file, "%s", command) == 1) begin
            checks_run++;
            if (command == "split") begin
                for (int sum = -60; sum <= 60; sum++) check_correction(sum);
            end else if (command == "calibrate") begin
                read = $fscanf(check_file, "%d %d %d %d %d", expected_terms[0], expected_terms[1],
                               expected_terms[2], expected_terms[3], expected_terms[4]);
                if (read != 5) $fatal(1, "logic_bench: %s: calibrate needs five terms", checks_name);
                calibrate();
            end else if (command == "calibrate_requesting") begin
                read = $fscanf(check_file, "%d %d %d %d %d", expected_terms[0], expected_terms[1],
                               expected_terms[2], expected_terms[3], expected_terms[4]);
                if (read != 5) $fatal(1, "logic_bench: %s: calibrate_requesting needs five terms", checks_name);
                bg_req = 1'b1;
                calibrate();
                bg_req = 1'b0;
            end else if (command == "results") begin
                read = $fscanf(check_file, "%d %d %d %d %d %d", expected_results[0], expected_results[1],
                               expected_results[2], expected_results[3], expected_results[4], expected_results[5]);
                if (read != 6) $fatal(1, "logic_bench: %s: results needs six results", checks_name);
                results_known = 1'b1;
            end else if (command == "code") begin
                if ($fscanf(check_file, "%f %d", volts, expected) != 2)
                    $fatal(1, "logic_bench: %s: code needs an input and a code", checks_name);
                check_code(volts, expected);
            end else if (command == "code_requesting") begin
                if ($fscanf(check_file, "%f %d", volts, expected) != 2)
                    $fatal(1, "logic_bench: %s: code_requesting needs an input and a code", checks_name);
                check_code(volts, expected, 1'b1);
            end else if (command == "rounds") begin
                if ($fscanf(check_file, "%d %f %d", rounds, volts, expected) != 3)
                    $fatal(1, "logic_bench: %s: rounds needs a count, an input and a code", checks_name);
                background_rounds(rounds, volts, expected);
            end else if (command == "terms") begin
                read = $fscanf(check_file, "%d %d %d %d %d %d", wanted_terms[0], wanted_terms[1], wanted_terms[2],
                               wanted_terms[3], wanted_terms[4], tolerance);
                if (read != 6) $fatal(1, "logic_bench: %s: terms needs five terms and a tolerance", checks_name);
                check_terms(tolerance);
            end else if (command == "term") begin
                if ($fscanf(check_file, "%d %d %d", read, expected, tolerance) != 3 || read < 5 || read > 9)
                    $fatal(1, "logic_bench: %s: term needs a bit from 9 to 5, a term and a tolerance", checks_name);
                if (term(read) > expected + tolerance || term(read) < expected - tolerance)
                    fail($sformatf("E%0d = %0d, not %0d within %0d", read, term(read), expected, tolerance));
            end else if (command == "replace") begin
                if ($fscanf(check_file, "%s", replacement) != 1)
                    $fatal(1, "logic_bench: %s: replace needs a parameter file", checks_name);
                replace_array(replacement);
            end else if (command == "reset_in_background") begin
                if ($fscanf(check_file, "%f %d", volts, expected) != 2)
                    $fatal(1, "logic_bench: %s: reset_in_background needs an input and a code", checks_name);
                reset_in_background(volts, expected);
            end else if (command == "transition") begin
                if ($fscanf(check_file, "%f %f %d %d", volts, delta, below, above) != 4)
                    $fatal(1, "logic_bench: %s: transition needs an input, a step and two codes", checks_name);
                check_transition(volts, delta, below, above);
            end else if (command == "dnl_limit") begin
                if ($fscanf(check_file, "%f", limit) != 1) $fatal(1, "logic_bench: %s: dnl_limit needs a limit", checks_name);
                check_dnl("limit", limit);
            end else if (command == "dnl_uncalibrated") begin
                if ($fscanf(check_file, "%f", limit) != 1)
                    $fatal(1, "logic_bench: %s: dnl_uncalibrated needs a DNL", checks_name);
                check_dnl("uncalibrated DNL of", limit);
            end else if (command == "reset_in_calibration") begin
                reset_in_calibration();
            end else if (command == "reset_in_conversion") begin
                if ($fscanf(check_file, "%f %d", volts, expected) != 2)
                    $fatal(1, "logic_bench: %s: reset_in_conversion needs an input and a code", checks_name);
                reset_in_conversion(volts, expected);
            end else begin
                $fatal(1, "logic_bench: %s: unknown check %s", checks_name, command);
            end
        end
        $fclose(check_file);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks_run);
        $finish;
    end

endmodule
