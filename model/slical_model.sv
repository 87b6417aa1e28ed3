// Real-number model of the converter: the sequencer RTL drives two array sides, the calibration
// DAC and the comparator, whose parameters come from block simulations through +parameters=FILE.
// vinp and vinn are the two inputs in volts; they are sampled when rst falls. While noisy is high
// the comparator and the reset switch add their noise.

module slical_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        noisy,
    input  logic        bg_req,
    input  real         vinp,
    input  real         vinn,
    output logic [9:0]  code,
    output logic        valid,
    output logic        cal_done,
    output logic [49:0] terms,
    output logic [9:0]  result
);

    logic        rst;
    logic        smp;
    logic [13:0] dp;
    logic [13:0] dn;
    logic [4:0]  cal;
    logic        dec;
    real         calp;
    real         caln;
    real         topp;
    real         topn;

    sequencer sequencer (
        .clk, .rst_n, .dec, .bg_req, .rst, .smp, .dp, .dn, .cal, .code, .valid, .cal_done, .terms, .result
    );

    cdac_model #(.SIDE("p")) array_p (.rst, .smp, .noisy, .drive(dp), .vin(vinp), .vcal(calp), .top(topp));
    cdac_model #(.SIDE("n")) array_n (.rst, .smp, .noisy, .drive(dn), .vin(vinn), .vcal(caln), .top(topn));

    caldac_model caldac (.code(cal), .calp, .caln);

    comparator_model comparator (.clk, .noisy, .inp(topp), .inn(topn), .dec);

    // Every block reads its parameters again from another file, between samples
    task automatic load_parameters(input string name, output bit loaded);
        loaded = model_parameters::replace(name);
        if (!loaded) return;
        array_p.load();
        array_n.load();
        caldac.load();
        comparator.load();
    endtask

endmodule
