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
    logic       locked;
    int         release_ps;
    int         unblank_ps;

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
        locked = $value$plusargs("release=%d", release_ps);
        if (!$value$plusargs("unblank=%d", unblank_ps)) unblank_ps = -1;
        if (unblank_ps >= 0 && !locked) $fatal(1, "napec_logic_cosim: +unblank needs +release");
        $display("napec_logic_cosim: warm=%0d band=%0d trim=%0d force_oe=%0d release=%0d unblank=%0d",
                 warm, band_preset, trim_preset, force_oe, locked ? release_ps : -1, unblank_ps);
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

    // state in lock, with blanking still counting
    // The state is set at time zero, so the codes never pass through their reset values while the
    // supply ramps. Until +release the reset synchroniser is held against the reset that the ramping
    // rst_n bridge can give at power-up, and injection is held off so that the ring starts as it
    // does free-running. Injection is then enabled at exactly +release rather than at a clk4 edge.
    initial begin
        #0;
        if (locked) begin
            force ctrl.reset_sync = 2'b11;
            force ctrl.inj_en = 1'b0;
            ctrl.state = ctrl.TRACK;
            ctrl.band_t = (7'b1 << band_preset) - 7'b1;
            ctrl.oe = force_oe;
            ctrl.track.position = {trim_preset, 1'b1, 7'b0};
            ctrl.track.gain = ctrl.track.TRACK;
            ctrl.track.have_last = 1'b0;
            ctrl.track.last = 1'b0;
            #(release_ps);
            force ctrl.inj_en = 1'b1;
            ctrl.track.blank = ctrl.track.BLANK;
            release ctrl.reset_sync;
            release ctrl.inj_en;
            $display("napec_logic_cosim: injection enabled and reset released at %0d ps", $time);
        end
    end

    // blanking expired at +unblank
    initial begin
        #0;
        if (unblank_ps >= 0) begin
            #(unblank_ps);
            ctrl.track.blank = '0;
            $display("napec_logic_cosim: blanking expired at %0d ps", unblank_ps);
        end
    end

    // every decision with the accumulator before and after it
    logic [17:0] position_before;
    logic        decision;

    always @(posedge ins[2]) begin
        if (ctrl.track.decide) begin
            position_before = ctrl.track.position;
            decision = ctrl.track.bb;
            $strobe("napec_decision time_ps=%0d bb=%0d before=%0d after=%0d",
                    $time, decision, position_before, ctrl.track.position);
        end
    end

endmodule
