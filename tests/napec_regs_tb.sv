`timescale 1ps / 1fs

module napec_regs_tb;

    localparam real PCLK_PERIOD = 10000.0;
    localparam real REF_PERIOD  = 5000.0;

    localparam logic [4:0] CTRL   = 5'h00;
    localparam logic [4:0] BAND   = 5'h04;
    localparam logic [4:0] TRIM   = 5'h08;
    localparam logic [4:0] STATUS = 5'h0C;
    localparam logic [4:0] CODES  = 5'h10;

    logic        pclk        = 1'b0;
    logic        presetn     = 1'b0;
    logic        psel        = 1'b0;
    logic        penable     = 1'b0;
    logic        pwrite      = 1'b0;
    logic [4:0]  paddr       = '0;
    logic [31:0] pwdata      = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        clk4        = 1'b0;
    logic        reset_n     = 1'b0;
    logic        ref4        = 1'b0;
    logic        ref_reset_n = 1'b0;
    logic [1:0]  mode;
    logic [3:0]  output_enable;
    logic [3:0]  output_force;
    logic [2:0]  band_preset;
    logic [9:0]  trim_preset;
    logic        restart;
    logic        lock        = 1'b0;
    logic        ref_lost    = 1'b0;
    logic        cal_fail    = 1'b0;
    logic [3:0]  state       = '0;
    logic [9:0]  trim_in_use = '0;
    logic [2:0]  band_in_use = '0;

    real clock_period  = 4000.0;
    bit  clock_running = 1'b1;
    int  failures      = 0;

    napec_regs dut (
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
        .trim_in_use   (trim_in_use),
        .band_in_use   (band_in_use),
        .ref4          (ref4),
        .ref_reset_n   (ref_reset_n)
    );

    always #(PCLK_PERIOD / 2) pclk = ~pclk;
    always #(REF_PERIOD / 2) ref4 = ~ref4;

    always begin
        #(clock_period / 2);
        if (clock_running) clk4 = ~clk4;
    end

    int restarts = 0;

    always @(posedge clk4) if (restart) restarts++;

    task automatic check(string name, bit ok, string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    // one APB transfer; waits counts the access cycles with pready low, -1 when pready never came
    task automatic transfer(bit write, logic [4:0] address, logic [31:0] data,
                            output logic [31:0] read_data, output bit error, output int waits);
        @(posedge pclk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(posedge pclk);
        #1;
        penable = 1'b1;
        waits   = -1;
        read_data = 'x;
        error   = 1'b0;
        for (int i = 0; i < 200; i++) begin
            @(negedge pclk);
            if (pready) begin
                read_data = prdata;
                error     = pslverr;
                waits     = i;
                break;
            end
            @(posedge pclk);
            #1;
        end
        @(posedge pclk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write(logic [4:0] address, logic [31:0] data, output bit error, output int waits);
        logic [31:0] ignored;
        transfer(1'b1, address, data, ignored, error, waits);
    endtask

    task automatic read(logic [4:0] address, output logic [31:0] data, output bit error);
        int waits;
        transfer(1'b0, address, 32'd0, data, error, waits);
        if (waits != 0) error = 1'b1;
    endtask

    task automatic clk4_cycles(int count);
        repeat (count) @(posedge clk4);
    endtask

    initial begin
        logic [31:0] value;
        logic [31:0] ctrl_value;
        logic [31:0] band_value;
        logic [31:0] trim_value;
        bit error;
        bit any_error;
        bit refused;
        bit held;
        int waits;
        int coherent;

        repeat (3) @(posedge pclk);
        presetn = 1'b1;
        @(posedge clk4);
        reset_n = 1'b1;
        @(posedge ref4);
        ref_reset_n = 1'b1;
        repeat (4) @(posedge pclk);

        // reset values
        any_error = 1'b0;
        read(CTRL, ctrl_value, error);
        any_error |= error;
        read(BAND, band_value, error);
        any_error |= error;
        read(TRIM, trim_value, error);
        any_error |= error;
        check("reset_values", !any_error && ctrl_value == 32'h0000_00F0 && band_value == 32'd3 && trim_value == 32'd512
              && mode == 2'd0 && output_enable == 4'hF && output_force == 4'h0 && band_preset == 3'd3 && trim_preset == 10'd512,
              $sformatf("CTRL %h BAND %h TRIM %h", ctrl_value, band_value, trim_value));

        // writes reach clk4
        write(CTRL, 32'h0000_0A51, error, waits);
        any_error = error;
        check("write_ack", !error && waits > 0 && waits < 20, $sformatf("pready after %0d cycles, pslverr %0d", waits, error));
        write(BAND, 32'd6, error, waits);
        any_error |= error;
        write(TRIM, 32'd700, error, waits);
        any_error |= error;
        read(CTRL, ctrl_value, error);
        read(BAND, band_value, error);
        read(TRIM, trim_value, error);
        check("write_read", !any_error && ctrl_value == 32'h0000_0A51 && band_value == 32'd6 && trim_value == 32'd700,
              $sformatf("CTRL %h BAND %h TRIM %h", ctrl_value, band_value, trim_value));
        check("write_clk4", mode == 2'd1 && output_enable == 4'h5 && output_force == 4'hA && band_preset == 3'd6
              && trim_preset == 10'd700 && restarts == 0,
              $sformatf("mode %0d oe %h force %h band %0d trim %0d restarts %0d", mode, output_enable, output_force,
                        band_preset, trim_preset, restarts));

        // restart
        write(CTRL, 32'h0001_0A51, error, waits);
        clk4_cycles(8);
        read(CTRL, ctrl_value, error);
        check("restart", restarts == 1 && ctrl_value == 32'h0000_0A51 && mode == 2'd1,
              $sformatf("%0d restart pulses, CTRL reads %h", restarts, ctrl_value));

        // status and codes
        lock = 1'b1;
        cal_fail = 1'b1;
        state = 4'd5;
        trim_in_use = 10'h2AB;
        band_in_use = 3'd6;
        repeat (8) @(posedge pclk);
        read(STATUS, value, error);
        read(CODES, band_value, any_error);
        check("status", !error && !any_error && value == 32'h0000_0505 && band_value == 32'h0006_02AB,
              $sformatf("STATUS %h CODES %h", value, band_value));

        // a coherent snapshot: every field changes on every clk4 cycle
        trim_in_use = '0;
        band_in_use = '0;
        state = '0;
        repeat (8) @(posedge pclk);
        coherent = 0;
        fork
            begin
                for (int k = 0; k < 4000; k++) begin
                    @(posedge clk4);
                    #1;
                    trim_in_use = 10'(k * 37);
                    band_in_use = trim_in_use[2:0];
                    state       = trim_in_use[3:0];
                end
            end
            begin
                for (int k = 0; k < 100; k++) begin
                    read(CODES, value, error);
                    read(STATUS, band_value, error);
                    if (value[18:16] == value[2:0]) coherent++;
                end
            end
        join
        check("snapshot", coherent == 100, $sformatf("%0d of 100 CODES reads coherent", coherent));

        // time-out with clk4 stopped
        clock_running = 1'b0;
        repeat (4) @(posedge pclk);
        write(BAND, 32'd1, error, waits);
        check("timeout", error && waits == 64, $sformatf("pslverr %0d after %0d cycles", error, waits));
        read(STATUS, value, error);
        read(BAND, band_value, any_error);
        check("timeout_status", !error && !any_error && value[4] && band_value == 32'd1,
              $sformatf("STATUS %h BAND %h", value, band_value));

        // watchdog with clk4 stopped
        repeat (60) @(posedge pclk);
        read(STATUS, value, error);
        check("watchdog", !error && value[3], $sformatf("STATUS %h with clk4 stopped", value));

        write(STATUS, 32'h10, error, waits);
        read(STATUS, value, any_error);
        check("timeout_clear", !error && waits == 0 && !value[4], $sformatf("STATUS %h", value));

        // clk4 back: the pending write arrives and the ring failure clears
        clock_running = 1'b1;
        repeat (60) @(posedge pclk);
        read(STATUS, value, error);
        check("watchdog_clear", !error && !value[3] && !value[4] && band_preset == 3'd1,
              $sformatf("STATUS %h band in clk4 %0d", value, band_preset));

        // clk4 at ratios of ref4 where a toggle on every cycle would alias
        any_error = 1'b0;
        for (int i = 0; i < 4; i++) begin
            clock_period = i == 0 ? REF_PERIOD / 2 : i == 1 ? REF_PERIOD : i == 2 ? REF_PERIOD / 3 : REF_PERIOD / 0.53;
            repeat (100) @(posedge pclk);
            read(STATUS, value, error);
            if (error || value[3]) any_error = 1'b1;
        end
        clock_period = 4000.0;
        check("watchdog_ratios", !any_error, "no ring failure with clk4 at 2, 1, 3 and 0.53 times ref4");

        // a clk4 reset alone retakes the registers
        write(CTRL, 32'h0000_0753, error, waits);
        reset_n = 1'b0;
        clk4_cycles(2);
        #1 held = mode == 2'd0 && output_enable == 4'hF && output_force == 4'h0;
        reset_n = 1'b1;
        clk4_cycles(3);
        #1 check("clk4_reset", held && mode == 2'd3 && output_enable == 4'h5 && output_force == 4'h7 && band_preset == 3'd1
                 && trim_preset == 10'd700 && restarts == 1,
                 $sformatf("mode %0d oe %h force %h band %0d trim %0d three cycles after reset, %0d restart pulses",
                           mode, output_enable, output_force, band_preset, trim_preset, restarts));

        // unmapped and read-only
        refused = 1'b1;
        for (int i = 0; i < 5; i++) begin
            logic [4:0] address;
            address = i == 0 ? 5'h14 : i == 1 ? 5'h18 : i == 2 ? 5'h1C : i == 3 ? 5'h02 : 5'h09;
            transfer(1'b0, address, 32'd0, value, error, waits);
            if (!error || waits != 0) refused = 1'b0;
            transfer(1'b1, address, 32'hFFFF_FFFF, value, error, waits);
            if (!error || waits != 0) refused = 1'b0;
        end
        read(CTRL, ctrl_value, error);
        check("unmapped", refused && ctrl_value == 32'h0000_0753, $sformatf("CTRL %h after writes to unmapped addresses", ctrl_value));

        write(CODES, 32'hFFFF_FFFF, error, waits);
        read(CODES, value, any_error);
        check("codes_read_only", !error && waits == 0 && !any_error, $sformatf("CODES %h", value));

        if (failures != 0)
            $fatal(1, "%0d checks failed", failures);
        $display("DONE");
        $finish;
    end

endmodule
