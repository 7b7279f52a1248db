`timescale 1ps/1fs

module codes_tb;

    import napec_model_pkg::*;

    logic       ref_in = 1'b0;
    real        vdd = 0.7;
    real        temp = 25.0;
    logic [6:0] band_t = 7'b0000111;
    logic [9:0] trim = 10'd512;
    logic       inj_en = 1'b0;
    logic [3:0] oe = 4'hF;
    wire  [3:0] ph;
    wire        clk4;
    wire        ref4;
    wire        bb;
    real        phase_s;
    real        ring_hz;
    real        variant;
    int         rises = 0;

    napec_core_model core (.*);

    always #500 ref_in = ~ref_in;

    always @(posedge ph[0])
        rises++;

    initial begin
        if (!$value$plusargs("variant=%f", variant))
            variant = 0.0;
        #20000;
        if (variant == 1.0)
            band_t = 7'b0000101;
        #20000;
        $display("model_result ring_hz %.9g", ring_hz);
        $display("model_result rises %0d", rises);
        $display("model_result end_s %.9g", $realtime * 1.0e-12);
        $finish;
    end

endmodule
