module napec_ctrl (
    input  logic        clk4,
    input  logic        ref4,
    input  logic        bb,
    input  logic        rst_n,
    output logic [6:0]  band_t,
    output logic [9:0]  trim,
    output logic        inj_en,
    output logic [3:0]  oe,
    output logic        lock,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    // reset synchronisers
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] ref_reset_sync;
    logic       ref_reset_n;

    always_ff @(posedge clk4 or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(posedge ref4 or negedge rst_n) begin
        if (!rst_n)
            ref_reset_sync <= '0;
        else
            ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    assign reset_n     = reset_sync[1];
    assign ref_reset_n = ref_reset_sync[1];

    // registers
    logic [1:0] mode;
    logic [3:0] output_enable;
    logic [3:0] output_force;
    logic [2:0] band_preset;
    logic [9:0] trim_preset;
    logic       restart;
    logic       ref_lost;
    logic       cal_fail;
    logic [3:0] state;
    logic [2:0] band;

    napec_regs regs (
        .pclk          (pclk),
        .presetn       (presetn),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .clk4          (clk4),
        .reset_n       (reset_n),
        .mode          (mode),
        .output_enable (output_enable),
        .output_force  (output_force),
        .band_preset   (band_preset),
        .trim_preset   (trim_preset),
        .restart       (restart),
        .lock          (lock),
        .ref_lost      (ref_lost),
        .cal_fail      (cal_fail),
        .state         (state),
        .trim_in_use   (trim),
        .band_in_use   (band),
        .ref4          (ref4),
        .ref_reset_n   (ref_reset_n)
    );

    // reference counter and frequency count
    logic [7:0]         advances;
    logic               count_start;
    logic [8:0]         count_window;
    logic               count_done;
    logic signed [11:0] difference;

    napec_count count (
        .ref4        (ref4),
        .ref_reset_n (ref_reset_n),
        .clk4        (clk4),
        .reset_n     (reset_n),
        .start       (count_start),
        .window      (count_window),
        .advances    (advances),
        .done        (count_done),
        .difference  (difference)
    );

    // lock and loss of reference
    logic lock_enable;
    logic hold;
    logic present;
    logic window_end;
    logic window_pass;
    logic slip;

    napec_lock lock_detector (
        .clk4        (clk4),
        .reset_n     (reset_n),
        .enable      (lock_enable),
        .hold        (hold),
        .bb          (bb),
        .trim        (trim),
        .advances    (advances),
        .present     (present),
        .lock        (lock),
        .window_end  (window_end),
        .window_pass (window_pass),
        .slip        (slip)
    );

    assign ref_lost = !present;

    // sequencer
    logic       blanking;
    logic       at_track_gain;
    logic       track_load;
    logic       track_warm;
    logic       track_freeze;
    logic [9:0] track_preset;

    napec_seq seq (
        .clk4          (clk4),
        .reset_n       (reset_n),
        .mode          (mode),
        .band_preset   (band_preset),
        .trim_preset   (trim_preset),
        .restart       (restart),
        .advances      (advances),
        .count_start   (count_start),
        .count_window  (count_window),
        .count_done    (count_done),
        .difference    (difference),
        .present       (present),
        .window_end    (window_end),
        .window_pass   (window_pass),
        .slip          (slip),
        .lock_enable   (lock_enable),
        .hold          (hold),
        .blanking      (blanking),
        .at_track_gain (at_track_gain),
        .track_load    (track_load),
        .track_warm    (track_warm),
        .track_freeze  (track_freeze),
        .track_preset  (track_preset),
        .band          (band),
        .band_t        (band_t),
        .inj_en        (inj_en),
        .cal_fail      (cal_fail),
        .state_code    (state)
    );

    napec_track track (
        .clk4          (clk4),
        .rst_n         (reset_n),
        .enable        (inj_en),
        .freeze        (track_freeze),
        .load          (track_load),
        .warm          (track_warm),
        .preset        (track_preset),
        .bb            (bb),
        .trim          (trim),
        .blanking      (blanking),
        .at_track_gain (at_track_gain)
    );

    // output enables, changed only on a clk4 edge
    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n)
            oe <= '0;
        else
            oe <= (output_enable & {4{lock}}) | output_force;
    end

endmodule
