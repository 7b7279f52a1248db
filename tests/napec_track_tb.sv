`timescale 1ns / 1ps

module napec_track_tb;

    localparam int FRACTION     = 8;
    localparam int ACQUIRE_GAIN = 80;
    localparam int TRACK_GAIN   = 5;
    localparam int BLANK_CYCLES = 50;
    localparam int TOP          = (1 << (10 + FRACTION)) - 1;
    localparam int MID_STEP     = 1 << (FRACTION - 1);

    logic       clk4   = 1'b0;
    logic       rst_n  = 1'b0;
    logic       enable = 1'b0;
    logic       freeze = 1'b0;
    logic       load   = 1'b0;
    logic       warm   = 1'b0;
    logic [9:0] preset = '0;
    logic       bb     = 1'b0;
    logic [9:0] trim;

    int failures = 0;

    always #2 clk4 = ~clk4;

    napec_track #(
        .FRACTION     (FRACTION),
        .ACQUIRE_GAIN (ACQUIRE_GAIN),
        .TRACK_GAIN   (TRACK_GAIN),
        .BLANK_CYCLES (BLANK_CYCLES)
    ) dut (
        .clk4   (clk4),
        .rst_n  (rst_n),
        .enable (enable),
        .freeze (freeze),
        .load   (load),
        .warm   (warm),
        .preset (preset),
        .bb     (bb),
        .trim   (trim)
    );

    function automatic int position();
        return int'(dut.position);
    endfunction

    function automatic int gain();
        return int'(dut.gain);
    endfunction

    task automatic check(string name, bit ok, string detail);
        if (ok) begin
            $display("PASS %s", name);
        end else begin
            $display("FAIL %s: %s", name, detail);
            failures++;
        end
    endtask

    // inputs change on the falling edge, as the retime flop drives bb
    task automatic cycles(int count);
        repeat (count) @(negedge clk4);
    endtask

    task automatic start(int code, bit warm_start);
        enable = 1'b0;
        cycles(1);
        preset = 10'(code);
        warm   = warm_start;
        load   = 1'b1;
        cycles(1);
        load   = 1'b0;
        enable = 1'b1;
    endtask

    // blanking
    task automatic blanking();
        int loaded;
        bit held = 1'b1;

        start(512, 1'b0);
        bb = 1'b1;
        loaded = position();
        for (int i = 0; i < BLANK_CYCLES; i++) begin
            cycles(1);
            if (position() != loaded) held = 1'b0;
        end
        check("blanking_holds", held && loaded == (512 << FRACTION) + MID_STEP,
              $sformatf("position 0x%0h moved within %0d cycles", loaded, BLANK_CYCLES));
        cycles(1);
        check("blanking_ends", position() == loaded + ACQUIRE_GAIN,
              $sformatf("position 0x%0h after blanking, expected 0x%0h", position(), loaded + ACQUIRE_GAIN));
    endtask

    // gain halving
    // The gain in force steps the reversing decision and the halved gain takes the next one.
    task automatic halving();
        localparam int DECISIONS = 13;
        localparam bit [DECISIONS-1:0] PATTERN = 13'b1010_0101_1100_1;
        int expected_position;
        int expected_gain = ACQUIRE_GAIN;
        int seen [6];
        int reversals = 0;
        bit last = 1'b1;
        bit tracked = 1'b1;
        bit decision;

        expected_position = position();
        for (int i = 0; i < DECISIONS; i++) begin
            decision = PATTERN[i];
            bb = decision;
            cycles(1);
            expected_position += decision ? expected_gain : -expected_gain;
            if (decision != last) begin
                expected_gain = expected_gain / 2 > TRACK_GAIN ? expected_gain / 2 : TRACK_GAIN;
                if (reversals < 6) seen[reversals] = gain();
                reversals++;
            end
            last = decision;
            if (position() != expected_position || gain() != expected_gain) tracked = 1'b0;
        end
        check("halving_steps", tracked,
              $sformatf("position 0x%0h gain %0d, expected 0x%0h gain %0d",
                        position(), gain(), expected_position, expected_gain));
        check("halving_sequence", reversals >= 6 && seen[0] == 40 && seen[1] == 20 && seen[2] == 10
              && seen[3] == TRACK_GAIN && seen[4] == TRACK_GAIN && seen[5] == TRACK_GAIN,
              $sformatf("gains after %0d reversals %0d %0d %0d %0d %0d %0d", reversals,
                        seen[0], seen[1], seen[2], seen[3], seen[4], seen[5]));
    endtask

    // warm start and restart
    task automatic warm_start();
        start(300, 1'b1);
        cycles(1);
        check("warm_gain", gain() == TRACK_GAIN, $sformatf("gain %0d after a warm load", gain()));
        enable = 1'b0;
        cycles(1);
        check("restart", gain() == TRACK_GAIN && dut.blank == BLANK_CYCLES,
              $sformatf("gain %0d blank %0d with injection off", gain(), dut.blank));
        warm = 1'b0;
        cycles(1);
        check("cold_gain", gain() == ACQUIRE_GAIN, $sformatf("gain %0d with injection off", gain()));
    endtask

    // rails
    task automatic top_rail();
        bit monotonic = 1'b1;
        int previous;

        start(1021, 1'b0);
        bb = 1'b1;
        previous = trim;
        cycles(BLANK_CYCLES);
        repeat (100) begin
            cycles(1);
            if (trim < previous) monotonic = 1'b0;
            previous = trim;
        end
        check("top_rail", monotonic && trim == 10'd1023 && position() == TOP,
              $sformatf("trim %0d position 0x%0h", trim, position()));
        bb = 1'b0;
        cycles(1);
        check("top_release", position() == TOP - ACQUIRE_GAIN, $sformatf("position 0x%0h", position()));
    endtask

    task automatic bottom_rail();
        bit monotonic = 1'b1;
        int previous;

        start(2, 1'b0);
        bb = 1'b0;
        previous = trim;
        cycles(BLANK_CYCLES);
        repeat (100) begin
            cycles(1);
            if (trim > previous) monotonic = 1'b0;
            previous = trim;
        end
        check("bottom_rail", monotonic && trim == 10'd0 && position() == 0,
              $sformatf("trim %0d position 0x%0h", trim, position()));
        bb = 1'b1;
        cycles(1);
        check("bottom_release", position() == ACQUIRE_GAIN, $sformatf("position 0x%0h", position()));
    endtask

    // freeze
    task automatic frozen();
        int held_position;
        int held_gain;
        bit held = 1'b1;

        start(600, 1'b0);
        cycles(BLANK_CYCLES + 3);
        freeze = 1'b1;
        cycles(1);
        held_position = position();
        held_gain = gain();
        for (int i = 0; i < 40; i++) begin
            bb = i[0];
            cycles(1);
            if (position() != held_position || gain() != held_gain) held = 1'b0;
        end
        check("freeze_holds", held, $sformatf("position 0x%0h gain %0d while frozen", position(), gain()));
        freeze = 1'b0;
        bb = 1'b1;
        cycles(1);
        check("freeze_release", position() == held_position + held_gain,
              $sformatf("position 0x%0h after release", position()));
    endtask

    initial begin
        cycles(2);
        check("reset", trim == 10'd0 && gain() == ACQUIRE_GAIN && dut.blank == BLANK_CYCLES,
              $sformatf("trim %0d gain %0d blank %0d in reset", trim, gain(), dut.blank));
        rst_n = 1'b1;
        cycles(2);

        blanking();
        halving();
        warm_start();
        top_rail();
        bottom_rail();
        frozen();

        if (failures != 0)
            $fatal(1, "%0d checks failed", failures);
        $display("DONE");
        $finish;
    end

endmodule
