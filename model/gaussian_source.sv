// Seeded Gaussian source of the model's noise: xorshift64* and Box-Muller
// The state is a plain variable that every draw reads and writes, so Verilator and Icarus give the
// same sequence; $dist_normal's seed is not written back under Verilator when nothing else reads it.

module gaussian_source;

    localparam logic [63:0] GOLDEN     = 64'h9E3779B97F4A7C15;
    localparam logic [63:0] MULTIPLIER = 64'h2545F4914F6CDD1D;
    localparam real         TWO_PI     = 6.283185307179586;
    localparam real         SCALE      = 1.0 / 9007199254740992.0;

    logic [63:0] state = GOLDEN;

    // splitmix64 of the seed, so that neighbouring seeds start far apart
    function automatic void start(input longint seed);
        logic [63:0] mixed;
        mixed = 64'(seed) + GOLDEN;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        state = (mixed == 64'd0) ? GOLDEN : mixed;
    endfunction

    // Uniform in (0, 1) from the top 53 bits
    function automatic real uniform();
        logic [63:0] product;
        state   = state ^ (state >> 12);
        state   = state ^ (state << 25);
        state   = state ^ (state >> 27);
        product = state * MULTIPLIER;
        return (real'(product >> 11) + 0.5) * SCALE;
    endfunction

    // Zero mean, unit sigma
    function automatic real draw();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(TWO_PI * uniform());
    endfunction

endmodule
