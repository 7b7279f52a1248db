`timescale 1ps/1fs

module napec_detector_model (
    input  logic sampled,
    input  real  phase_s,
    input  logic clk4,
    output logic bb
);

    import napec_model_pkg::*;

    real         split_s;
    real         aperture_s;
    int unsigned state;
    int unsigned seed;
    logic        decision;

    initial begin
        bb = 1'b0;
        decision = 1'b0;
        split_s = lookup("detector_split_s");
        aperture_s = lookup("detector_aperture_s");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        // xorshift never leaves zero, so the seed is mixed with a constant
        state = seed ^ 32'h9e3779b9;
        if (state == 0)
            state = 32'h9e3779b9;
    end

    // the same generator in both simulators, unlike $urandom
    function automatic bit random_bit();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return state[31];
    endfunction

    // Decision at each reference edge, 1 when the tap is late. The coin is drawn once an edge, and the
    // decision follows phase_s as well, because the two ports may settle in either order.
    logic coin = 1'b0;

    always @(sampled)
        coin = random_bit();

    always @(phase_s or coin) begin
        if (phase_s > split_s - aperture_s && phase_s < split_s + aperture_s)
            decision = coin;
        else
            decision = phase_s > split_s;
    end

    // retime flop
    always @(negedge clk4)
        bb <= decision;

endmodule
