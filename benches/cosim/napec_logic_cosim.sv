`timescale 1ps / 1ps

// d_cosim maps each vector onto its node list MSB first, so the node lists read
// inputs  [rst_n clk4 ref4 bb]
// outputs [band_t6 .. band_t0 trim9 .. trim0 inj_en oe3 .. oe0]
module napec_logic_cosim (
    input  logic [3:0]  ins,
    output logic [21:0] outs
);

    logic       warm;
    logic [2:0] band_preset;
    logic [9:0] trim_preset;
    logic [3:0] force_oe;

    // presets from plusargs
    // A missing preset stops the run, because a silent default would hide a bench error.
    initial begin
        int value;

        if (!$value$plusargs("warm=%d", value)) $fatal(1, "napec_logic_cosim: +warm is not set");
        warm = value[0];
        if (!$value$plusargs("band=%d", value)) $fatal(1, "napec_logic_cosim: +band is not set");
        band_preset = value[2:0];
        if (!$value$plusargs("trim=%d", value)) $fatal(1, "napec_logic_cosim: +trim is not set");
        trim_preset = value[9:0];
        if (!$value$plusargs("force_oe=%d", value)) $fatal(1, "napec_logic_cosim: +force_oe is not set");
        force_oe = value[3:0];
        $display("napec_logic_cosim: warm=%0d band=%0d trim=%0d force_oe=%0d",
                 warm, band_preset, trim_preset, force_oe);
    end

    logic [6:0] band_t;
    logic [9:0] trim;
    logic       inj_en;
    logic [3:0] oe;

    napec_ctrl ctrl (
        .clk4        (ins[2]),
        .ref4        (ins[1]),
        .bb          (ins[0]),
        .rst_n       (ins[3]),
        .warm        (warm),
        .band_preset (band_preset),
        .trim_preset (trim_preset),
        .force_oe    (force_oe),
        .band_t      (band_t),
        .trim        (trim),
        .inj_en      (inj_en),
        .oe          (oe)
    );

    assign outs = {band_t, trim, inj_en, oe};

endmodule
