// Converter model bench: a list of differential inputs in, calibration and codes out

`timescale 1ns / 1ps

module model_bench;

    localparam real PERIOD  = 20.833333;
    localparam real RELEASE = 72.916667;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        noisy = 1'b0;
    real         vinp = 0.5;
    real         vinn = 0.5;
    logic [9:0]  code;
    logic        valid;
    logic        cal_done;
    logic [49:0] terms;

    slical_model converter (.*);

    always #(PERIOD / 2) clk = ~clk;

    string  input_name;
    string  log_name;
    string  noise_mode;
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

    initial begin
        if (!$value$plusargs("inputs=%s", input_name)) $fatal(1, "model_bench: no +inputs=FILE");
        if (!$value$plusargs("log=%s", log_name))      $fatal(1, "model_bench: no +log=FILE");
        input_file = $fopen(input_name, "r");
        log_file   = $fopen(log_name, "w");
        if (input_file == 0) $fatal(1, "model_bench: cannot open %s", input_name);
        if (log_file == 0)   $fatal(1, "model_bench: cannot write %s", log_name);

        // Noise in both phases, none, or in one of them only
        if (!$value$plusargs("noise=%s", noise_mode)) noise_mode = "all";
        if (noise_mode != "all" && noise_mode != "none" && noise_mode != "calibration" && noise_mode != "conversion")
            $fatal(1, "model_bench: +noise=%s is not all, none, calibration or conversion", noise_mode);
        noisy = (noise_mode == "all" || noise_mode == "calibration");

        // Reset released in mid-cycle, as in the converter deck
        #(RELEASE) rst_n = 1'b1;
        wait (cal_done === 1'b1);
        $fdisplay(log_file, "cal_done cycles=%0d", edges);

        // The terms are read on the next falling edge, because Verilator may run this before the
        // registers of the cal_done edge are written. The first conversion samples half a cycle
        // later and takes its first term on the rising edge after that.
        @(negedge clk);
        noisy = (noise_mode == "all" || noise_mode == "conversion");

        // Terms left out on request, for the uncalibrated transfer of the same array
        if ($test$plusargs("uncalibrated")) force converter.sequencer.terms = '0;
        for (int k = 9; k >= 5; k--)
            $fdisplay(log_file, "term bit=%0d value=%0d", k, $signed(terms[(k - 5) * 10 +: 10]));

        // Each input is applied at the start of its sampling phase, and its code is valid
        // at the start of the next one
        count = 0;
        if ($fscanf(input_file, "%f", level) == 1) begin
            apply(level);
            while (1) begin
                @(posedge valid);
                $fdisplay(log_file, "code value=%0d", code);
                count++;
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
        if (rst_n && ^{code, valid, cal_done, terms} === 1'bx) begin
            $display("model_bench: unknown output at %0t: code %b valid %b cal_done %b terms %b", $time, code, valid, cal_done, terms);
            $fatal(1);
        end

endmodule
