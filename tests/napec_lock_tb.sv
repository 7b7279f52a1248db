`timescale 1ps / 1fs

module napec_lock_tb;

    localparam real REF_PERIOD = 4000.0;
    localparam int  WINDOW     = 256;

    logic       ref4    = 1'b0;
    logic       clk4    = 1'b0;
    logic       reset_n = 1'b0;
    logic       enable  = 1'b0;
    logic       hold    = 1'b0;
    logic       bb      = 1'b0;
    logic [9:0] trim    = 10'd512;
    logic [7:0] advances;
    logic       present;
    logic       lock;
    logic       window_end;
    logic       window_pass;
    logic       slip;

    real clock_period = REF_PERIOD;
    bit  ref_running  = 1'b1;
    int  failures     = 0;

    // decisions: 0 random, 1 all late, 2 following a beat of the two clocks
    int  pattern = 0;
    real beat    = 0.0;

    napec_count count (
        .ref4        (ref4),
        .ref_reset_n (reset_n),
        .clk4        (clk4),
        .reset_n     (reset_n),
        .start       (1'b0),
        .window      (9'd0),
        .advances    (advances),
        .done        (),
        .difference  ()
    );

    napec_lock dut (
        .clk4        (clk4),
        .reset_n     (reset_n),
        .enable      (enable),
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

    always begin
        #(REF_PERIOD / 2);
        if (ref_running) ref4 = ~ref4;
    end

    always begin
        #(clock_period / 2);
        clk4 = ~clk4;
    end

    // the retime flop changes bb on the falling edge
    always @(negedge clk4) begin
        case (pattern)
            0: bb = 1'($urandom_range(1));
            1: bb = 1'b1;
            default: begin
                beat += clock_period / REF_PERIOD - 1.0;
                beat -= $floor(beat);
                bb = beat < 0.5;
            end
        endcase
    end

    int slips = 0;

    always @(posedge clk4) if (slip) slips++;

    task automatic check(string name, bit ok, string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    // cycles until lock rises within a limit, or -1
    task automatic wait_lock(int limit, output int cycles);
        cycles = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk4);
            #1;
            if (lock) begin
                cycles = i + 1;
                break;
            end
        end
    endtask

    // cycles with lock high over a span
    task automatic lock_cycles(int span, output int high);
        high = 0;
        repeat (span) begin
            @(posedge clk4);
            #1 if (lock) high++;
        end
    endtask

    task automatic restart(real ratio, int decisions, logic [9:0] code, bit hold_mode);
        enable = 1'b0;
        repeat (4) @(posedge clk4);
        clock_period = REF_PERIOD / ratio;
        pattern = decisions;
        trim = code;
        hold = hold_mode;
        repeat (4) @(posedge clk4);
        enable = 1'b1;
    endtask

    initial begin
        int cycles;
        int high;

        repeat (4) @(posedge ref4);
        reset_n = 1'b1;
        repeat (8) @(posedge ref4);
        check("reset", !lock && present, $sformatf("lock %0d present %0d after reset", lock, present));

        // locked
        restart(1.0, 0, 10'd512, 1'b0);
        wait_lock(2 * WINDOW + 16, cycles);
        lock_cycles(4 * WINDOW, high);
        check("locked", cycles > WINDOW - 8 && high == 4 * WINDOW,
              $sformatf("lock after %0d cycles, then high %0d of %0d", cycles, high, 4 * WINDOW));

        // lock lost when the decisions go one way
        pattern = 1;
        wait_lock(1, cycles);
        lock_cycles(2 * WINDOW + 8, high);
        check("one_sided_drops", high < WINDOW + 8 && !lock, $sformatf("lock high %0d cycles after the decisions went one way", high));

        // beating with balanced decisions
        restart(1.05, 2, 10'd512, 1'b0);
        slips = 0;
        lock_cycles(6 * WINDOW, high);
        check("beating_5", high == 0 && slips > 0, $sformatf("lock high %0d cycles, %0d slips", high, slips));

        restart(0.99, 2, 10'd512, 1'b0);
        slips = 0;
        lock_cycles(6 * WINDOW, high);
        check("beating_1", high == 0 && slips > 0, $sformatf("lock high %0d cycles, %0d slips", high, slips));

        // one-sided decisions at equal frequency
        restart(1.0, 1, 10'd512, 1'b0);
        lock_cycles(4 * WINDOW, high);
        check("one_sided", high == 0, $sformatf("lock high %0d cycles", high));

        // hold: the count alone
        restart(1.0, 1, 10'd512, 1'b1);
        wait_lock(2 * WINDOW + 16, cycles);
        lock_cycles(3 * WINDOW, high);
        check("hold_one_sided", cycles > 0 && high == 3 * WINDOW, $sformatf("lock after %0d cycles, then high %0d", cycles, high));

        clock_period = REF_PERIOD / 1.01;
        lock_cycles(WINDOW, high);
        check("hold_slip", !lock && high < WINDOW, $sformatf("lock high %0d cycles after a 1%% step", high));

        restart(1.01, 1, 10'd512, 1'b1);
        lock_cycles(4 * WINDOW, high);
        check("hold_beating", high == 0, $sformatf("lock high %0d cycles", high));

        // rails
        restart(1.0, 0, 10'd3, 1'b0);
        lock_cycles(4 * WINDOW, high);
        check("low_rail", high == 0, $sformatf("trim 3: lock high %0d cycles", high));

        restart(1.0, 0, 10'd1020, 1'b0);
        lock_cycles(4 * WINDOW, high);
        check("high_rail", high == 0, $sformatf("trim 1020: lock high %0d cycles", high));

        restart(1.0, 0, 10'd4, 1'b0);
        wait_lock(2 * WINDOW + 16, cycles);
        restart(1.0, 0, 10'd1019, 1'b0);
        wait_lock(2 * WINDOW + 16, high);
        check("rail_edges", cycles > 0 && high > 0, $sformatf("trim 4 locked after %0d, trim 1019 after %0d", cycles, high));

        // reference lost and back
        restart(1.0, 0, 10'd512, 1'b0);
        wait_lock(2 * WINDOW + 16, cycles);
        ref_running = 1'b0;
        cycles = 0;
        while (present && cycles < 200) begin
            @(posedge clk4);
            #1 cycles++;
        end
        check("ref_lost", !present && !lock && cycles >= 32 && cycles <= 40,
              $sformatf("present fell %0d cycles after ref4 stopped, lock %0d", cycles, lock));
        ref_running = 1'b1;
        cycles = 0;
        while (!present && cycles < 200) begin
            @(posedge clk4);
            #1 cycles++;
        end
        check("ref_returned", present && cycles >= 16 && cycles <= 24, $sformatf("present rose %0d cycles after ref4 returned", cycles));
        wait_lock(2 * WINDOW + 16, cycles);
        check("relock", cycles > 0, $sformatf("lock after %0d cycles", cycles));

        enable = 1'b0;
        @(posedge clk4);
        #1 check("disabled", !lock, "lock follows enable");

        if (failures != 0)
            $fatal(1, "%0d checks failed", failures);
        $display("DONE");
        $finish;
    end

endmodule
