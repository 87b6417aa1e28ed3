// One side of the capacitor array. The top plate holds the charge that it had when rst fell, so
// it moves from vcmt by the sum of C_k times each plate's step since then, over the total
// capacitance on the top plate.

module cdac_model #(
    parameter string SIDE = "p"
) (
    input  logic        rst,
    input  logic        smp,
    input  logic        noisy,
    input  logic [13:0] drive,
    input  real         vin,
    input  real         vcal,
    output real         top
);

    // drive is {qb, qa, bs, bt, b9..b0}
    localparam int PLATES   = 14;
    localparam int SWITCHED = 11;

    real weight [PLATES];
    real cal_weight;
    real parasitic;
    real total;
    real vrefp;
    real vrefn;
    real vcmt;
    real temperature;
    real sampled [PLATES];
    real sampled_cal;
    real sampled_noise;

    gaussian_source source ();

    function automatic string plate_name(int k);
        case (k)
            10:      return "pt";
            11:      return "ps";
            12:      return "pqa";
            13:      return "pqb";
            default: return $sformatf("p%0d", k);
        endcase
    endfunction

    // Weights, references and temperature; a bench that steps them loads again between samples
    task automatic load();
        total = 0.0;
        for (int k = 0; k < PLATES; k++) begin
            weight[k] = model_parameters::lookup({SIDE, ".", plate_name(k)});
            total += weight[k];
        end
        cal_weight  = model_parameters::lookup({SIDE, ".cal"});
        parasitic   = model_parameters::lookup({SIDE, ".parasitic"});
        total      += cal_weight + parasitic;
        vrefp       = model_parameters::lookup("vrefp");
        vrefn       = model_parameters::lookup("vrefn");
        vcmt        = model_parameters::lookup("vcmt");
        temperature = model_parameters::lookup("temperature");
    endtask

    initial begin
        load();
        for (int k = 0; k < PLATES; k++) sampled[k] = 0.0;
        sampled_cal   = 0.0;
        sampled_noise = 0.0;
        source.start(longint'(model_parameters::lookup({SIDE, ".seed"})));
    end

    // Bottom plates of bits 9..0 and bt follow vin while sampling; bs, qa and qb are always driven
    function automatic real level(int k);
        if (k < SWITCHED && smp) return vin;
        return drive[k] ? vrefp : vrefn;
    endfunction

    // Sampling instant, with the reset switch's kT/C on the top plate
    always @(negedge rst) begin
        for (int k = 0; k < PLATES; k++) sampled[k] = level(k);
        sampled_cal   = vcal;
        sampled_noise = noisy ? $sqrt(1.380649e-23 * (temperature + 273.15) / total) * source.draw() : 0.0;

        // The block below may run first on this edge and see the last sample, so the top plate
        // is set here too. Nothing else may move before the offset slot's first decision.
        top = vcmt + sampled_noise;
    end

    // Charge conservation on the floating top plate
    always @(rst, smp, drive, vin, vcal) begin
        real charge;
        if (rst) begin
            top = vcmt;
        end else begin
            charge = cal_weight * (vcal - sampled_cal);
            for (int k = 0; k < PLATES; k++) charge += weight[k] * (level(k) - sampled[k]);
            top = vcmt + sampled_noise + charge / total;
        end
    end

endmodule
