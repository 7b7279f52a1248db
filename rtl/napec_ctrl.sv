module napec_ctrl (
    input  logic       clk4,
    // ref4 has no load until the reference counter is added
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       ref4,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       bb,
    input  logic       rst_n,
    input  logic       warm,
    input  logic [2:0] band_preset,
    input  logic [9:0] trim_preset,
    input  logic [3:0] force_oe,
    output logic [6:0] band_t,
    output logic [9:0] trim,
    output logic       inj_en,
    output logic [3:0] oe
);

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk4 or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // start-up sequence
    typedef enum logic [1:0] {
        LOAD,
        IDLE,
        TRACK
    } state_t;

    state_t state;

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n)
            state <= LOAD;
        else if (state == LOAD && warm)
            state <= TRACK;
        else if (state == LOAD)
            state <= IDLE;
    end

    // analog controls
    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n) begin
            band_t <= '0;
            inj_en <= 1'b0;
            oe     <= '0;
        end else begin
            if (state == LOAD)
                for (int i = 0; i < 7; i++)
                    band_t[i] <= band_preset > 3'(i);
            inj_en <= state == TRACK;
            oe     <= force_oe;
        end
    end

    napec_track track (
        .clk4   (clk4),
        .rst_n  (reset_n),
        .enable (inj_en),
        .freeze (1'b0),
        .load   (state == LOAD),
        .warm   (warm),
        .preset (trim_preset),
        .bb     (bb),
        .trim   (trim)
    );

endmodule
