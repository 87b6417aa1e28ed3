// Calibration DAC: each side's output level at every code, as the block simulation measured it

module caldac_model (
    input  logic [4:0] code,
    output real        calp,
    output real        caln
);

    real level_p [32];
    real level_n [32];

    task automatic load();
        for (int k = 0; k < 32; k++) begin
            level_p[k] = model_parameters::lookup($sformatf("calp%0d", k));
            level_n[k] = model_parameters::lookup($sformatf("caln%0d", k));
        end
        calp = level_p[code];
        caln = level_n[code];
    endtask

    initial load();

    always @(code) begin
        calp = level_p[code];
        caln = level_n[code];
    end

endmodule
