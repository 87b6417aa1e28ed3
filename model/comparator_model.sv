// Comparator: decides on the falling edge of clk and holds dec until the next one. offset is the
// value of inp - inn at which dec changes; while noisy is high each decision adds a fresh Gaussian
// draw of sigma noise.

module comparator_model (
    input  logic clk,
    input  logic noisy,
    input  real  inp,
    input  real  inn,
    output logic dec
);

    real offset;
    real noise;

    gaussian_source source ();

    task automatic load();
        offset = model_parameters::lookup("offset");
        noise  = model_parameters::lookup("noise");
    endtask

    initial begin
        load();
        source.start(longint'(model_parameters::lookup("comparator.seed")));
        dec = 1'b0;
    end

    always @(negedge clk)
        dec <= (inp - inn - offset + (noisy ? noise * source.draw() : 0.0)) > 0.0;

endmodule
