// Sequencer as ngspice sees it through d_cosim: one input and one output vector, and a
// text log of calibration and codes for the converter bench.

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0]  in,     // {dec, rst_n, clk}
    output logic [81:0] out     // {terms, cal_done, valid, code, cal, dn, dp, smp, rst}
);

    logic        rst, smp, valid, cal_done;
    logic [11:0] dp, dn;
    logic [4:0]  cal;
    logic [9:0]  code;
    logic [49:0] terms;

    sequencer core (
        .clk(in[0]), .rst_n(in[1]), .dec(in[2]),
        .rst, .smp, .dp, .dn, .cal, .code, .valid, .cal_done, .terms
    );

    assign out = {terms, cal_done, valid, code, cal, dn, dp, smp, rst};

    // event log
    integer log_file;
    integer edges;
    logic   counting;
    initial begin
        log_file = $fopen("sequencer.log", "w");
        edges = 0;
        counting = 0;
    end

    always @(posedge in[1]) begin
        counting = 1;
        edges = 0;
    end

    always @(posedge in[0]) if (counting) edges = edges + 1;

    always @(posedge cal_done) begin
        $fdisplay(log_file, "cal_done cycles=%0d", edges);
        for (int k = 9; k >= 5; k--)
            $fdisplay(log_file, "term bit=%0d value=%0d", k, $signed(terms[10 * (k - 5) +: 10]));
        $fflush(log_file);
    end

    always @(negedge rst) if (cal_done) begin
        $fdisplay(log_file, "sample time_ns=%0.3f", $realtime);
        $fflush(log_file);
    end

    always @(posedge valid) begin
        $fdisplay(log_file, "code time_ns=%0.3f value=%0d", $realtime, code);
        $fflush(log_file);
    end

endmodule
