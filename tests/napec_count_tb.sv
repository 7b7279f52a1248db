`timescale 1ps / 1fs

module napec_count_tb;

    localparam real REF_PERIOD = 4000.0;

    logic ref4    = 1'b0;
    logic clk4    = 1'b0;
    logic reset_n = 1'b0;
    logic start   = 1'b0;
    logic [8:0] window = 9'd32;
    logic [7:0] advances;
    logic done;
    logic signed [11:0] difference;

    real clock_period = REF_PERIOD;
    bit  ref_running  = 1'b1;
    int  failures     = 0;

    napec_count dut (
        .ref4        (ref4),
        .ref_reset_n (reset_n),
        .clk4        (clk4),
        .reset_n     (reset_n),
        .start       (start),
        .window      (window),
        .advances    (advances),
        .done        (done),
        .difference  (difference)
    );

    always begin
        #(REF_PERIOD / 2);
        if (ref_running) ref4 = ~ref4;
    end

    always begin
        #(clock_period / 2);
        clk4 = ~clk4;
    end

    task automatic check(string name, bit ok, string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    int reference_edges = 0;

    always @(posedge ref4) reference_edges++;

    // one Gray bit a reference cycle
    logic [7:0] last_gray = '0;
    int gray_faults = 0;

    // Icarus 13 miscounts $onehot of an expression, so the change is held in a variable first.
    logic [7:0] gray_change;

    always @(posedge ref4) begin
        #1;
        gray_change = dut.gray ^ last_gray;
        if (reset_n && !$onehot(gray_change)) gray_faults++;
        last_gray = dut.gray;
    end

    // a count, or -9999 when no done comes within its cycle limit
    task automatic measure(int length, output int result);
        int limit;

        @(negedge clk4);
        window = 9'(length);
        start  = 1'b1;
        @(negedge clk4);
        start  = 1'b0;
        limit  = 8 * length + 64;
        result = -9999;
        repeat (limit) begin
            @(posedge clk4);
            #1;
            if (done) begin
                result = int'(difference);
                break;
            end
        end
    endtask

    // clk4 at ratio times ref4, its first edge at phase (0 to 1) of its period after a ref4 edge
    task automatic run_clock(real ratio, real phase);
        clock_period = REF_PERIOD / ratio;
        @(posedge ref4);
        #(phase * clock_period);
        repeat (8) @(posedge clk4);
    endtask

    // every window of each length within one count of the expected difference
    task automatic windows(string name, real ratio, real phase, real slack);
        int result;
        real expected;
        bit ok = 1'b1;
        string detail = "";

        run_clock(ratio, phase);
        for (int i = 0; i < 4; i++) begin
            int length;
            length = i % 2 == 0 ? 32 : 256;
            measure(length, result);
            expected = (ratio - 1.0) * length;
            if (result == -9999 || result - expected >= slack || expected - result >= slack) ok = 1'b0;
            detail = {detail, $sformatf(" W=%0d D=%0d (%.2f)", length, result, expected)};
        end
        check(name, ok, detail);
    endtask

    initial begin
        int result;
        int seen;
        int edges;

        repeat (4) @(posedge ref4);
        reset_n = 1'b1;
        repeat (8) @(posedge ref4);

        windows("equal_phase_0", 1.0, 0.0, 1.0);
        windows("equal_phase_10", 1.0, 0.1, 1.0);
        windows("equal_phase_25", 1.0, 0.25, 1.0);
        windows("equal_phase_50", 1.0, 0.5, 1.0);
        windows("equal_phase_75", 1.0, 0.75, 1.0);
        windows("equal_phase_99", 1.0, 0.999, 1.0);
        windows("fast_5", 1.05, 0.3, 1.0);
        windows("slow_5", 0.95, 0.3, 1.0);
        windows("double", 2.0, 0.4, 1.0);
        // below ref4 a clk4 cycle can see two advances, so the window can close one advance late
        windows("below_reference", 0.6, 0.2, 1.5);

        // advances add up to the reference edges
        run_clock(1.37, 0.3);
        seen = 0;
        edges = reference_edges;
        repeat (1000) begin
            @(posedge clk4);
            #1 seen += int'(advances);
        end
        edges = reference_edges - edges;
        check("advance_sum", seen >= edges - 3 && seen <= edges + 3,
              $sformatf("%0d advances for %0d reference edges", seen, edges));

        // reference stopped
        ref_running = 1'b0;
        repeat (8) @(posedge clk4);
        seen = 0;
        fork
            measure(32, result);
            repeat (200) begin
                @(posedge clk4);
                #1 seen += int'(advances);
            end
        join
        check("ref_stopped", result == -9999 && seen == 0,
              $sformatf("difference %0d, %0d advances with ref4 stopped", result, seen));

        ref_running = 1'b1;
        run_clock(1.0, 0.5);
        measure(32, result);
        check("ref_restarted", result >= -1 && result <= 1, $sformatf("difference %0d", result));

        check("gray_code", gray_faults == 0, $sformatf("%0d reference cycles changed other than one bit", gray_faults));

        if (failures != 0)
            $fatal(1, "%0d checks failed", failures);
        $display("DONE");
        $finish;
    end

endmodule
