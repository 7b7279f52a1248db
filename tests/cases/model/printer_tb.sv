`timescale 1ps/1fs

module printer_tb;

    real variant;

    initial begin
        if (!$value$plusargs("variant=%f", variant))
            variant = 0.0;
        $display("model_result lock_time_s 4.5e-06");
        $display("model_result waited_s 4.5e-06");
        $display("model_result band 3");
        if (variant == 1.0)
            $display("model_result trim 45x1");
        else if (variant != 2.0)
            $display("model_result trim 451");
        $display("model_result cal_fail 0");
        $display("model_trace phase 1.0e-09 1.05e-11");
        $display("model_trace phase 2.0e-09 1.04e-11");
        if (variant == 3.0)
            $display("ERROR: model/napec_ring_model.sv:1: assertion failed: band_t 0000101 is not a thermometer code");
        if (variant == 4.0)
            $display("model_trace phase 3.0e-09");
        $display("CHECK PASS lock_within_10us");
        $display("CHECK FAIL no_slip_while_locked 2 slips");
        if (variant == 5.0)
            $fatal(1, "parameter centre_s is missing");
        $display("model_result end_s 1.0e-05");
        $finish;
    end

endmodule
