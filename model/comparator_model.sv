// Comparator: decides on the falling edge of clk and holds dec until the next one. offset is the
// value of inp - inn at which dec changes, and noise is a fresh Gaussian draw at each decision.
// +noiseless leaves the noise out, as in a transient run of the transistors.

module comparator_model (
    input  logic clk,
    input  real  inp,
    input  real  inn,
    output logic dec
);

    real    offset;
    real    noise;
    integer seed;

    initial begin
        offset = model_parameters::lookup("offset");
        noise  = model_parameters::lookup("noise");
        seed   = $rtoi(model_parameters::lookup("comparator.seed"));
        dec    = 1'b0;
        if ($test$plusargs("noiseless")) noise = 0.0;
    end

    always @(negedge clk)
        dec <= (inp - inn - offset + noise * $dist_normal(seed, 0, 1000000) * 1.0e-6) > 0.0;

endmodule
