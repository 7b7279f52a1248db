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

    logic [6:0]  band_t;
    logic [9:0]  trim;
    logic        inj_en;
    logic [3:0]  oe;
    logic        lock;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    // the register port is idle, released from reset 1 ps into the run
    logic presetn = 1'b0;

    napec_ctrl ctrl (
        .clk4    (ins[2]),
        .ref4    (ins[1]),
        .bb      (ins[0]),
        .rst_n   (ins[3]),
        .band_t  (band_t),
        .trim    (trim),
        .inj_en  (inj_en),
        .oe      (oe),
        .lock    (lock),
        .pclk    (1'b0),
        .presetn (presetn),
        .psel    (1'b0),
        .penable (1'b0),
        .pwrite  (1'b0),
        .paddr   (5'd0),
        .pwdata  (32'd0),
        .prdata  (prdata),
        .pready  (pready),
        .pslverr (pslverr)
    );

    assign outs = {band_t, trim, inj_en, oe};

    // registers from the plusargs
    // Warm start or normal mode, the presets, and the outputs forced on and enabled alike, so that oe
    // is force_oe whether or not the lock flag rises. pclk never runs, so the values placed in the
    // register flops stay there. The clk4 side would take them only three cycles after its reset, so
    // they are placed there too as each reset ends, and the sequence starts on them at once.
    task automatic place_fields();
        ctrl.regs.mode = warm ? 2'd3 : 2'd0;
        ctrl.regs.output_enable = force_oe;
        ctrl.regs.output_force = force_oe;
        ctrl.regs.band_preset = band_preset;
        ctrl.regs.trim_preset = trim_preset;
    endtask

    initial begin
        #1;
        presetn = 1'b1;
        ctrl.regs.ctrl_mode = warm ? 2'd3 : 2'd0;
        ctrl.regs.ctrl_enable = force_oe;
        ctrl.regs.ctrl_force = force_oe;
        ctrl.regs.band_value = band_preset;
        ctrl.regs.trim_value = trim_preset;
    end

    always @(posedge ctrl.reset_n) place_fields();

    // state in lock, with blanking still counting
    // The state is set at time zero, so the codes never pass through their reset values while the
    // supply ramps. Until +release the reset synchroniser is held against the reset that the ramping
    // rst_n bridge can give at power-up, and injection is held off so that the ring starts as it
    // does free-running. Injection is then enabled at exactly +release rather than at a clk4 edge.
    // The register block's clk4 side, the reference counter and the lock detector start cleared,
    // since no reset reaches them.
    initial begin
        #0;
        if (locked) begin
            force ctrl.reset_sync = 2'b11;
            force ctrl.inj_en = 1'b0;
            ctrl.ref_reset_sync = 2'b11;
            place_fields();
            ctrl.regs.restart = 1'b0;
            ctrl.regs.primed = 2'd3;
            ctrl.regs.acknowledge = 1'b0;
            ctrl.regs.request_meta = 1'b0;
            ctrl.regs.request_sync = 1'b0;
            ctrl.count.reference = '0;
            ctrl.count.gray = '0;
            ctrl.count.gray_meta = '0;
            ctrl.count.gray_sync = '0;
            ctrl.count.previous = '0;
            ctrl.count.phase = ctrl.count.IDLE;
            ctrl.count.done = 1'b0;
            ctrl.lock_detector.gap = '0;
            ctrl.lock_detector.returned = '0;
            ctrl.lock_detector.present = 1'b1;
            ctrl.lock_detector.armed = 1'b0;
            ctrl.lock_detector.lock = 1'b0;
            ctrl.lock_detector.window_end = 1'b0;
            ctrl.lock_detector.window_pass = 1'b0;
            ctrl.lock_detector.slip = 1'b0;
            ctrl.seq.state = ctrl.seq.PULL;
            ctrl.seq.total = '0;
            ctrl.seq.measuring = 1'b0;
            ctrl.seq.count_start = 1'b0;
            ctrl.seq.warm = 1'b1;
            ctrl.seq.inj_en = 1'b1;
            ctrl.seq.misses = '0;
            ctrl.seq.retries = '0;
            ctrl.seq.band = band_preset;
            ctrl.seq.band_t = (7'b1 << band_preset) - 7'b1;
            ctrl.seq.code = trim_preset;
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
