// Converter model bench: a list of differential inputs in, calibration, background rounds and codes out

`timescale 1ns / 1ps

module model_bench;

    localparam real PERIOD  = 20.833333;
    localparam real RELEASE = 72.916667;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        noisy = 1'b0;
    logic        bg_req = 1'b0;
    real         vinp = 0.5;
    real         vinn = 0.5;
    logic [9:0]  code;
    logic        valid;
    logic        cal_done;
    logic [49:0] terms;
    logic [9:0]  result;

    slical_model converter (.*);

    always #(PERIOD / 2) clk = ~clk;

    string  input_name;
    string  log_name;
    string  noise_mode;
    string  replacement;
    bit     loaded;
    integer requests;
    integer round_step;
    integer round_count;
    integer input_file;
    integer log_file;
    integer edges = 0;
    real    common_mode = 0.5;
    real    level;
    integer count;

    always @(posedge clk) edges <= rst_n ? edges + 1 : 0;

    task automatic apply(real differential);
        vinp = common_mode + differential / 2;
        vinn = common_mode - differential / 2;
    endtask

    task automatic print_terms(string prefix);
        $fwrite(log_file, "%s", prefix);
        for (int k = 9; k >= 5; k--) $fwrite(log_file, " e%0d=%0d", k, $signed(terms[(k - 5) * 10 +: 10]));
        $fwrite(log_file, "\n");
    endtask


    initial begin
        if (!$value$plusargs("inputs=%s", input_name)) $fatal(1, "model_bench: no +inputs=FILE");
        if (!$value$plusargs("log=%s", log_name))      $fatal(1, "model_bench: no +log=FILE");
        input_file = $fopen(input_name, "r");
        log_file   = $fopen(log_name, "w");
        if (input_file == 0) $fatal(1, "model_bench: cannot open %s", input_name);
        if (log_file == 0)   $fatal(1, "model_bench: cannot write %s", log_name);

        // Noise in calibration and in the background rounds, in the conversions of the list, in
        // both or in none
        if (!$value$plusargs("noise=%s", noise_mode)) noise_mode = "all";
        if (noise_mode != "all" && noise_mode != "none" && noise_mode != "calibration" && noise_mode != "conversion")
            $fatal(1, "model_bench: +noise=%s is not all, none, calibration or conversion", noise_mode);
        noisy = (noise_mode == "all" || noise_mode == "calibration");

        // bg_req for the first conversions of the list, background rounds with bg_req held high
        // before the list, and a parameter step before those rounds
        if (!$value$plusargs("requests=%d", requests)) requests = 0;
        if (!$value$plusargs("round_step=%d", round_step)) round_step = 0;
        if (!$value$plusargs("round_count=%d", round_count)) round_count = 0;
        if (!$value$plusargs("replacement=%s", replacement)) replacement = "";
        if (requests < 0 || round_step < 0 || round_count < 0 || (round_count > 0 && round_step == 0))
            $fatal(1, "model_bench: requests %0d, round_step %0d and round_count %0d do not make a run",
                   requests, round_step, round_count);

        // Reset released in mid-cycle, as in the converter deck
        #(RELEASE) rst_n = 1'b1;
        wait (cal_done === 1'b1);
        $fdisplay(log_file, "cal_done cycles=%0d", edges);

        // The terms are read on the next falling edge, because Verilator may run this before the
        // registers of the cal_done edge are written. The first conversion samples half a cycle
        // later and takes its first term on the rising edge after that.
        @(negedge clk);

        // Terms left out on request, for the uncalibrated transfer of the same array
        if ($test$plusargs("uncalibrated")) force converter.sequencer.terms = '0;
        for (int k = 9; k >= 5; k--)
            $fdisplay(log_file, "term bit=%0d value=%0d", k, $signed(terms[(k - 5) * 10 +: 10]));
        if (replacement != "") begin
            converter.load_parameters(replacement, loaded);
            if (!loaded) $fatal(1, "model_bench: cannot open %s", replacement);
        end

        // Each round is six background slots, each after a conversion of 0 V. Two more
        // conversions follow the last update, so that the terms printed are those recomputed
        // from it.
        apply(0.0);
        for (int round = 1; round <= round_count; round++) begin
            bg_req = 1'b1;
            repeat (6 * round_step) @(posedge valid);
            bg_req = 1'b0;
            repeat (2) @(posedge valid);
            @(negedge clk);
            print_terms($sformatf("background rounds=%0d", round * round_step));
        end
        noisy = (noise_mode == "all" || noise_mode == "conversion");

        // Each input is applied at the start of its sampling phase, and its code is valid
        // at the start of the next one
        count = 0;
        if ($fscanf(input_file, "%f", level) == 1) begin
            apply(level);
            bg_req = (requests > 0);
            while (1) begin
                @(posedge valid);
                $fdisplay(log_file, "code value=%0d", code);
                count++;
                bg_req = (count < requests);
                if ($fscanf(input_file, "%f", level) != 1) break;
                apply(level);
            end
        end
        $fdisplay(log_file, "done codes=%0d", count);
        $fclose(log_file);
        $finish;
    end

    // A sequencer output left unknown after reset is an error of the bench's own
    always @(negedge clk)
        if (rst_n && ^{code, valid, cal_done, terms, result} === 1'bx) begin
            $display("model_bench: unknown output at %0t: code %b valid %b cal_done %b terms %b result %b", $time,
                     code, valid, cal_done, terms, result);
            $fatal(1);
        end

endmodule
