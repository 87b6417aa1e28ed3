// Sequencer wrapper for ngspice's d_cosim with Icarus, and its event log sequencer.log

`timescale 1ns / 1ps

// The Icarus shim in d_cosim passes only the low 32 bits of each port (a wider port stalls the run),
// so the outputs are split into ports of at most 32 bits. Icarus keeps their declared order, and the
// d_cosim instance lists each port most significant bit first.
module sequencer_cosim (
    input  logic [3:0]  in,            // {bg_req, dec, rst_n, clk}
    output logic [15:0] drive_p,       // {rst, smp, dp[13:0]}
    output logic [18:0] drive_n,       // {dn[13:0], cal[4:0]}
    output logic [21:0] status,        // {result[9:0], cal_done, valid, code[9:0]}
    output logic [29:0] terms_upper,   // {E_9, E_8, E_7}
    output logic [19:0] terms_lower    // {E_6, E_5}
);

    logic        clk, rst_n, dec, bg_req;
    logic        rst, smp, valid, cal_done;
    logic [13:0] dp, dn;
    logic [4:0]  cal;
    logic [9:0]  code;
    logic [9:0]  result;
    logic [49:0] terms;

    assign {bg_req, dec, rst_n, clk} = in;

    sequencer core (.*);

    assign drive_p     = {rst, smp, dp};
    assign drive_n     = {dn, cal};
    assign status      = {result, cal_done, valid, code};
    assign terms_upper = terms[49:20];
    assign terms_lower = terms[19:0];

    // Event log
    // Lines are written on the falling edge, when every output of the last rising edge has settled,
    // and carry the time of that rising edge.
    integer  log_file;
    integer  edges;
    realtime edge_time;
    logic    reported = 1'b0;
    logic [2:0] finished_slot = 3'd7;
    logic       finished_background = 1'b0;

    initial log_file = $fopen("sequencer.log", "w");

    always @(posedge clk or negedge rst_n)
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;

    always @(posedge clk) edge_time = $realtime;

    // A calibration slot's result is registered on the edge that ends its last cycle
    always @(posedge clk) begin
        finished_slot       <= (core.cycle == 4'd11 && core.slot <= 3'd5) ? core.slot : 3'd7;
        finished_background <= cal_done;
    end

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reported <= 1'b0;
        end else begin
            if (cal_done === 1'b1 && !reported) begin
                $fdisplay(log_file, "cal_done cycles=%0d", edges);
                for (int k = 9; k >= 5; k--)
                    $fdisplay(log_file, "term bit=%0d value=%0d", k, $signed(terms[(k - 5) * 10 +: 10]));
                reported <= 1'b1;
            end
            if (valid === 1'b1 && cal_done === 1'b1)
                $fdisplay(log_file, "code time_ns=%0.3f value=%0d", edge_time, code);
            if (finished_slot == 3'd0)
                $fdisplay(log_file, "result time_ns=%0.3f slot=O kind=%0s value=%0d", edge_time,
                          finished_background ? "background" : "power-up", result);
            else if (finished_slot != 3'd7)
                $fdisplay(log_file, "result time_ns=%0.3f slot=%0d kind=%0s value=%0d", edge_time,
                          10 - int'(finished_slot), finished_background ? "background" : "power-up", result);
            $fflush(log_file);
        end
    end

    // A sampling instant is a fall of rst from high, not its first value after time zero
    logic rst_was_high = 1'b0;

    always @(rst) begin
        if (rst === 1'b0 && rst_was_high) begin
            $fdisplay(log_file, "sample time_ns=%0.3f", $realtime);
            $fflush(log_file);
        end
        rst_was_high = (rst === 1'b1);
    end

endmodule
