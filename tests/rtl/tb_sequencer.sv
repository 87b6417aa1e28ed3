// Self-checking testbench of the sequencer around a charge model of the two arrays

`timescale 1ns / 1ps

module tb_sequencer;

    localparam real PERIOD = 20.833333;
    localparam real VCMT = 0.4;
    localparam real VREF = 1.0;
    localparam real LSB = 2.0 * VREF / 1024.0;
    localparam int  CAL_CYCLES = 75;
    localparam int  CAL_LIMIT = 96;
    localparam int  RAMP_STEPS_PER_LSB = 8;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        dec = 1'b0;
    logic        rst, smp, valid, cal_done;
    logic [13:0] dp, dn;
    logic [4:0]  cal;
    logic [9:0]  code;
    logic [49:0] terms;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer failures = 0;
    integer unknown_outputs = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // Capacitor array
    // Weights are in units, [0..9] bits 9..0 by index, 10 bt, 11 bs, 12 the cal unit, 13 qa, 14 qb.
    localparam int PLATES = 15;
    localparam logic [13:0] AT_REST = 14'b01_00_0000000000;

    real weight_p [PLATES];
    real weight_n [PLATES];
    real parasitic = 30.0;
    real vin_p = 0.5;
    real vin_n = 0.5;
    real offset = 0.0;
    real noise = 0.0;
    integer noise_seed = 1;

    function automatic real plate(input int index, input logic [13:0] pattern, input logic [4:0] cal_code,
                                  input bit negative, input logic sampling, input real vin);
        if (index == 12) return negative ? (32 - cal_code) * VREF / 32.0 : cal_code * VREF / 32.0;
        if (index == 11) return pattern[11] ? VREF : 0.0;
        if (index >= 13) return pattern[index - 1] ? VREF : 0.0;
        if (sampling) return vin;
        return pattern[index] ? VREF : 0.0;
    endfunction

    // The top plates sit at VCMT while rst is high and keep their charge once it falls
    real total_p, total_n, driven_p, driven_n, charge_p, charge_n, top_p, top_n;

    always @* begin
        total_p = parasitic;
        total_n = parasitic;
        driven_p = 0.0;
        driven_n = 0.0;
        for (int i = 0; i < PLATES; i++) begin
            total_p += weight_p[i];
            total_n += weight_n[i];
            driven_p += weight_p[i] * plate(i, dp, cal, 1'b0, smp, vin_p);
            driven_n += weight_n[i] * plate(i, dn, cal, 1'b1, smp, vin_n);
        end
        if (rst !== 1'b0) begin
            charge_p = total_p * VCMT - driven_p;
            charge_n = total_n * VCMT - driven_n;
        end
        top_p = (charge_p + driven_p) / total_p;
        top_n = (charge_n + driven_n) / total_n;
    end

    // Comparator
    // The latch fires on the falling edge and its output holds until the next one.
    always @(negedge clk) begin
        real disturbance;
        disturbance = (noise > 0.0) ? noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
        dec <= #2 (top_p - top_n + offset + disturbance) > 0.0;
    end

    // Array setups
    task automatic ideal_array();
        for (int i = 0; i < 10; i++) begin
            weight_p[i] = real'(1 << i);
            weight_n[i] = real'(1 << i);
        end
        weight_p[10] = 1.0;
        weight_n[10] = 1.0;
        weight_p[11] = 16.0;
        weight_n[11] = 16.0;
        for (int i = 12; i < PLATES; i++) begin
            weight_p[i] = 1.0;
            weight_n[i] = 1.0;
        end
        offset = 0.0;
        noise = 0.0;
    endtask

    // Every capacitor of n units draws sigma * sqrt(n) units of error
    task automatic random_array(input integer seed, input real sigma_unit, input real offset_sigma);
        integer draw;
        draw = seed;
        ideal_array();
        for (int i = 0; i < PLATES; i++) begin
            weight_p[i] += sigma_unit * $sqrt(weight_p[i]) * $dist_normal(draw, 0, 1000000) / 1.0e6;
            weight_n[i] += sigma_unit * $sqrt(weight_n[i]) * $dist_normal(draw, 0, 1000000) / 1.0e6;
        end
        offset = offset_sigma * $dist_normal(draw, 0, 1000000) / 1.0e6;
        noise = 0.2e-3;
        noise_seed = seed;
    endtask

    // Output checks
    logic checking = 1'b0;

    function automatic logic [96:0] outputs();
        return {rst, smp, dp, dn, cal, code, valid, cal_done, terms};
    endfunction

    always @(posedge clk or negedge clk) if (checking) begin
        logic [96:0] snapshot;
        #1 snapshot = outputs();
        if ($isunknown(snapshot)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("UNKNOWN at %0.1f ns: %b", $realtime, snapshot);
        end
        if (dn !== ~dp) fail("dn is not the complement of dp");
    end

    // rst rises with a rising edge and falls with a falling one, 1.5 cycles later
    realtime rst_rise_time;
    logic    rst_rise_clocked = 1'b0;

    always @(posedge rst) begin
        rst_rise_time = $realtime;
        rst_rise_clocked = rst_n;
        if (checking && rst_n && clk !== 1'b1) fail("rst rose away from a rising edge");
    end

    always @(negedge rst_n) rst_rise_clocked = 1'b0;

    always @(negedge rst) if (checking && rst_rise_clocked) begin
        if (clk !== 1'b0) fail("rst fell away from a falling edge");
        if ($realtime - rst_rise_time > 1.5 * PERIOD + 0.01 || $realtime - rst_rise_time < 1.5 * PERIOD - 0.01)
            fail($sformatf("rst was high for %0.2f ns", $realtime - rst_rise_time));
    end

    task automatic check_reset_values();
        if (rst !== 1'b0 || smp !== 1'b1 || dp !== AT_REST || dn !== ~AT_REST || cal !== 5'd16 ||
            code !== 10'd0 || valid !== 1'b0 || cal_done !== 1'b0 || terms !== 50'd0)
            fail($sformatf("outputs in reset are %b", outputs()));
    endtask

    // Reset and calibration
    int cal_cycles;

    task automatic release_reset();
        @(negedge clk);
        #3 rst_n = 1'b1;
    endtask

    task automatic calibrate();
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
        if (cal_cycles != CAL_CYCLES) fail($sformatf("calibration took %0d cycles", cal_cycles));
    endtask

    function automatic int term(input int k);
        return $signed(terms[(k - 5) * 10 +: 10]);
    endfunction

    function automatic string term_list();
        return $sformatf("E9..E5 = %0d %0d %0d %0d %0d", term(9), term(8), term(7), term(6), term(5));
    endfunction

    // Conversions
    // Each call starts at the edge that begins a conversion's sampling cycle and ends at the next one.
    task automatic convert(input real differential, output int result);
        vin_p = 0.5 + differential / 2.0;
        vin_n = 0.5 - differential / 2.0;
        @(posedge valid);
        #1 result = code;
    endtask

    task automatic wait_conversion_start();
        @(posedge smp);
    endtask

    function automatic int ideal_code(input real differential);
        int value;
        value = $floor(512.0 * (1.0 + differential));
        return (value < 0) ? 0 : (value > 1023) ? 1023 : value;
    endfunction

    task automatic check_dc_codes(input string name);
        int codes [8] = '{3, 100, 301, 511, 512, 700, 901, 1020};
        int result;
        real differential;
        wait_conversion_start();
        foreach (codes[n]) begin
            differential = (codes[n] + 0.5) / 512.0 - 1.0;
            convert(differential, result);
            if (result - codes[n] > 1 || codes[n] - result > 1)
                fail($sformatf("%s: input %+0.4f V gives code %0d, not %0d", name, differential, result, codes[n]));
        end
    endtask

    // Ramp and histogram
    // The ramp runs a little past both ends of full scale, and the end codes are left out of the DNL.
    localparam int RAMP_STEPS = 1040 * RAMP_STEPS_PER_LSB;

    int histogram [1024];

    function automatic real ramp_input(input int step);
        return -1.015 + (step + 0.37) * LSB / RAMP_STEPS_PER_LSB;
    endfunction

    function automatic real histogram_dnl();
        real mean, error, largest;
        mean = 0.0;
        for (int c = 1; c < 1023; c++) mean += histogram[c];
        mean /= 1022.0;
        largest = 0.0;
        for (int c = 1; c < 1023; c++) begin
            error = histogram[c] / mean - 1.0;
            if (error < 0.0) error = -error;
            if (error > largest) largest = error;
        end
        return largest;
    endfunction

    // Comparator noise stays in the calibration but is left out of the ramp, where a few samples
    // a code would turn it into count scatter.
    task automatic ramp_dnl(output real dnl);
        int  result;
        real noise_in_calibration;
        noise_in_calibration = noise;
        noise = 0.0;
        foreach (histogram[c]) histogram[c] = 0;
        wait_conversion_start();
        for (int n = 0; n < RAMP_STEPS; n++) begin
            convert(ramp_input(n), result);
            histogram[result]++;
        end
        dnl = histogram_dnl();
        noise = noise_in_calibration;
    endtask

    // The same array converted by a plain SAR with the cal code left at 16
    function automatic int uncalibrated_code(input real differential);
        logic [13:0] pattern;
        real         sample_p, sample_n, held_p, held_n, now_p, now_n;
        sample_p = 0.5 + differential / 2.0;
        sample_n = 0.5 - differential / 2.0;
        held_p = 0.0;
        held_n = 0.0;
        for (int i = 0; i < PLATES; i++) begin
            held_p += weight_p[i] * plate(i, AT_REST, 5'd16, 1'b0, 1'b1, sample_p);
            held_n += weight_n[i] * plate(i, ~AT_REST, 5'd16, 1'b1, 1'b1, sample_n);
        end
        pattern = AT_REST;
        for (int j = 9; j >= 0; j--) begin
            pattern[j] = 1'b1;
            now_p = 0.0;
            now_n = 0.0;
            for (int i = 0; i < PLATES; i++) begin
                now_p += weight_p[i] * plate(i, pattern, 5'd16, 1'b0, 1'b0, sample_p);
                now_n += weight_n[i] * plate(i, ~pattern, 5'd16, 1'b1, 1'b0, sample_n);
            end
            // equal totals on both sides are not assumed, so each top plate is formed on its own
            if ((now_p - held_p) / total_p - (now_n - held_n) / total_n + offset > 0.0) pattern[j] = 1'b0;
        end
        return pattern[9:0];
    endfunction

    task automatic ramp_dnl_uncalibrated(output real dnl);
        foreach (histogram[c]) histogram[c] = 0;
        for (int n = 0; n < RAMP_STEPS; n++) histogram[uncalibrated_code(ramp_input(n))]++;
        dnl = histogram_dnl();
    endtask

    real dnl_calibrated, dnl_uncalibrated;

    // Correction split
    // The coarse units and the cal code together must stand for the clipped sum, in 1/32 LSB
    task automatic check_correction(input int sum);
        logic [6:0] word;
        int         clipped, coarse, represented;
        word = dut.correction(14'(sum));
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

    // Two units across bit 9's plate on each side
    // The term is near 32 times the extra units, so the coarse units carry the correction, and the
    // centres of codes 510 and 513 must still convert three codes apart.
    task automatic known_answer(input int extra);
        int  low, high;
        real units;
        units = extra;
        ideal_array();
        weight_p[9] += units;
        weight_n[9] += units;
        calibrate();
        $display("bit 9 %+0d units: %s", extra, term_list());
        if (term(9) < 16 * extra - 2 || term(9) > 16 * extra + 2)
            fail($sformatf("bit 9 %+0d units: E9 = %0d, not %0d +/- 2", extra, term(9), 16 * extra));
        wait_conversion_start();
        convert(510.5 / 512.0 - 1.0, low);
        convert(513.5 / 512.0 - 1.0, high);
        $display("bit 9 %+0d units: codes %0d and %0d", extra, low, high);
        if (high - low != 3) fail($sformatf("bit 9 %+0d units: codes %0d and %0d", extra, low, high));
        ramp_dnl(dnl_calibrated);
        $display("bit 9 %+0d units: dnl_calibrated = %0.3f LSB", extra, dnl_calibrated);
        if (dnl_calibrated > 0.3) fail($sformatf("bit 9 %+0d units: calibrated DNL above 0.3 LSB", extra));
    endtask

    // Cases
    int  reference [5];

    initial begin
        int result;

        // Reset from power-up
        rst_n = 1'b0;
        checking = 1'b1;
        ideal_array();
        #0.5 check_reset_values();

        // Ideal array
        calibrate();
        $display("ideal array: cal_cycles = %0d, %s", cal_cycles, term_list());
        for (int k = 5; k <= 9; k++) begin
            if (term(k) > 1 || term(k) < -1) fail($sformatf("ideal array: E%0d = %0d", k, term(k)));
            reference[k - 5] = term(k);
        end
        check_dc_codes("ideal array");
        ramp_dnl_uncalibrated(dnl_uncalibrated);
        if (dnl_uncalibrated > 0.2) fail($sformatf("ideal array: reference SAR gives a DNL of %0.3f LSB", dnl_uncalibrated));

        // Reset in the middle of calibration
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        release_reset();
        repeat (40) @(posedge clk);
        #7 rst_n = 1'b0;
        #1 check_reset_values();
        calibrate();
        for (int k = 5; k <= 9; k++)
            if (term(k) != reference[k - 5])
                fail($sformatf("after a reset in calibration E%0d = %0d, not %0d", k, term(k), reference[k - 5]));
        check_dc_codes("after a reset in calibration");

        // Reset in the middle of a conversion
        wait_conversion_start();
        convert(0.3, result);
        repeat (6) @(posedge clk);
        #4 rst_n = 1'b0;
        #1 check_reset_values();
        calibrate();
        for (int k = 5; k <= 9; k++)
            if (term(k) != reference[k - 5])
                fail($sformatf("after a reset in a conversion E%0d = %0d, not %0d", k, term(k), reference[k - 5]));
        check_dc_codes("after a reset in a conversion");

        // Bit 9 one unit heavier on each side
        ideal_array();
        weight_p[9] += 1.0;
        weight_n[9] += 1.0;
        calibrate();
        $display("heavy bit 9: %s", term_list());
        if (term(9) < 14 || term(9) > 18) fail($sformatf("heavy bit 9: E9 = %0d, not 16 +/- 2", term(9)));
        ramp_dnl(dnl_calibrated);
        ramp_dnl_uncalibrated(dnl_uncalibrated);
        $display("heavy bit 9: dnl_calibrated = %0.3f LSB, dnl_uncalibrated = %0.3f LSB",
                 dnl_calibrated, dnl_uncalibrated);
        if (dnl_calibrated > 0.3) fail("heavy bit 9: calibrated DNL above 0.3 LSB");
        if (dnl_uncalibrated < 0.8) fail("heavy bit 9: the uncalibrated ramp does not show the heavy bit");

        // Correction split and the coarse units
        for (int sum = -60; sum <= 60; sum++) check_correction(sum);
        known_answer(2);
        known_answer(-2);

        // Random arrays at 2 % unit mismatch and 3 mV comparator offset
        for (int seed = 0; seed < 3; seed++) begin
            random_array(seed + 11, 0.02, 3.0e-3);
            calibrate();
            ramp_dnl(dnl_calibrated);
            ramp_dnl_uncalibrated(dnl_uncalibrated);
            $display("random array %0d: offset %+0.2f mV, %s, dnl_calibrated = %0.3f LSB, dnl_uncalibrated = %0.3f LSB",
                     seed + 11, offset * 1e3, term_list(), dnl_calibrated, dnl_uncalibrated);
            if (dnl_calibrated >= dnl_uncalibrated)
                fail($sformatf("random array %0d: calibration does not improve the DNL", seed + 11));
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
