`timescale 1ps/1fs

module napec_div4_model #(
    parameter string DELAY_KEY = "clk4_delay_s"
) (
    input  logic clk,
    output logic q
);

    import napec_model_pkg::*;

    real        delay_s;
    logic [1:0] count;

    initial begin
        q = 1'b0;
        count = 2'd0;
        delay_s = lookup(DELAY_KEY);
    end

    // the output toggles every second rising edge, so it never has two edges in flight
    always @(posedge clk) begin
        logic level;
        count = count + 2'd1;
        level = count[1];
        if (count[0] == 1'b0) begin
            wait_until(seconds_of($realtime) + delay_s, $realtime);
            q = level;
        end
    end

endmodule
