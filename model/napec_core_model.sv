`timescale 1ps/1fs

module napec_core_model (
    input  logic       ref_in,
    input  real        vdd,
    input  real        temp,
    input  logic [6:0] band_t,
    input  logic [9:0] trim,
    input  logic       inj_en,
    input  logic [3:0] oe,
    output logic [3:0] ph,
    output logic       clk4,
    output logic       ref4,
    output logic       bb,
    output real        phase_s,
    output real        ring_hz
);

    logic        refp;
    logic        tap0;
    logic [223:0] segment;
    logic        sampled;
    logic        ring_clk4;

    napec_refbuf_model refbuf (
        .ref_in (ref_in),
        .refp   (refp)
    );

    napec_ring_model ring (
        .refp        (refp),
        .vdd         (vdd),
        .temp        (temp),
        .band_t      (band_t),
        .trim        (trim),
        .inj_en      (inj_en),
        .tap0        (tap0),
        .segment     (segment),
        .phase_s     (phase_s),
        .ring_hz     (ring_hz),
        .sampled     (sampled)
    );

    napec_combiner_model combiner (
        .segment     (segment),
        .oe          (oe),
        .ph          (ph)
    );

    napec_div4_model #(.DELAY_KEY("clk4_delay_s")) ring_divider (
        .clk (tap0),
        .q   (ring_clk4)
    );

    napec_div4_model #(.DELAY_KEY("ref4_delay_s")) reference_divider (
        .clk (refp),
        .q   (ref4)
    );

    // a testbench may force clk4 here to stop the logic's clock
    assign clk4 = ring_clk4;

    napec_detector_model detector (
        .sampled (sampled),
        .phase_s (phase_s),
        .clk4    (clk4),
        .bb      (bb)
    );

endmodule
