`timescale 1ps/1fs

module napec_refbuf_model (
    input  logic ref_in,
    output logic refp
);

    import napec_model_pkg::*;

    real delay_s;

    initial begin
        refp = 1'b0;
        delay_s = lookup("refbuf_delay_s");
    end

    // Reference edges lie hundreds of picoseconds apart, far beyond the delay, so one edge is in
    // flight at a time.
    always @(ref_in) begin
        logic level;
        level = ref_in;
        wait_until(seconds_of($realtime) + delay_s, $realtime);
        refp = level === 1'b1;
    end

endmodule
