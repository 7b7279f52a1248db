`timescale 1ps / 1fs

module napec_ctrl_tb;

    localparam real PCLK_PERIOD = 10000.0;
    localparam real LOCK_LIMIT  = 10.0e6;

    localparam logic [4:0] CTRL   = 5'h00;
    localparam logic [4:0] BAND   = 5'h04;
    localparam logic [4:0] TRIM   = 5'h08;
    localparam logic [4:0] STATUS = 5'h0C;
    localparam logic [4:0] CODES  = 5'h10;

    localparam int BIAS_STATE  = 0;
    localparam int BAND_STATE  = 1;
    localparam int PULL_STATE  = 3;
    localparam int TRACK_STATE = 4;
    localparam int LOCK_STATE  = 5;
    localparam int LOST_STATE  = 6;
    localparam int FAIL_STATE  = 7;

    // behavioural ring: band 0 at trim 512, band step, relative span over the trim
    real fref       = 0.9e9;
    real centre     = 1.25e9;
    real ratio      = 1.085;
    real span       = 0.27;
    real lock_range = 0.01;
    real aperture   = 0.0005;
    real drift      = 0.0;
    bit  ref_running = 1'b1;
    bit  stuck_late = 1'b0;
    int  seed       = 1;

    logic        clk4    = 1'b0;
    logic        ref4    = 1'b0;
    logic        bb      = 1'b0;
    logic        rst_n   = 1'b1;
    logic [6:0]  band_t;
    logic [9:0]  trim;
    logic        inj_en;
    logic [3:0]  oe;
    logic        lock;
    logic        pclk    = 1'b0;
    logic        presetn = 1'b1;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [4:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    int failures = 0;

    napec_ctrl dut (
        .clk4    (clk4),
        .ref4    (ref4),
        .bb      (bb),
        .rst_n   (rst_n),
        .band_t  (band_t),
        .trim    (trim),
        .inj_en  (inj_en),
        .oe      (oe),
        .lock    (lock),
        .pclk    (pclk),
        .presetn (presetn),
        .psel    (psel),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
        .prdata  (prdata),
        .pready  (pready),
        .pslverr (pslverr)
    );

    function automatic int band_of(logic [6:0] code);
        int count = 0;
        for (int i = 0; i < 7; i++)
            if (code[i] === 1'b1) count++;
        return count;
    endfunction

    function automatic real free_running();
        real code = trim === 10'bx ? 512.0 : real'(trim);
        return centre * (1.0 + drift) / (ratio ** band_of(band_t)) * (1.0 + span * (code - 512.0) / 1024.0);
    endfunction

    // ring and reference
    // The ring pulls to fref when injected within its lock range; outside it the ring beats at
    // Adler's rate, and the detector's decisions follow the beat.
    real detuning;
    real ring;
    bit  injected;
    real beat_phase = 0.0;

    always begin
        real range;
        detuning = free_running() - fref;
        range = lock_range * fref;
        injected = inj_en === 1'b1 && ref_running && detuning <= range && detuning >= -range;
        if (injected)
            ring = fref;
        else if (inj_en === 1'b1 && ref_running)
            ring = fref + (detuning > 0 ? 1.0 : -1.0) * $sqrt(detuning * detuning - range * range);
        else
            ring = free_running();
        #(2.0e12 / ring);
        clk4 = ~clk4;
    end

    always begin
        #(2.0e12 / fref);
        if (ref_running) ref4 = ~ref4;
    end

    always #(PCLK_PERIOD / 2) pclk = ~pclk;

    // the retime flop passes a decision on the falling edge of clk4; bb = 1 is a late tap
    always @(negedge clk4) begin
        if (stuck_late) begin
            bb = 1'b1;
        end else if (injected) begin
            if (detuning > aperture * fref)
                bb = 1'b0;
            else if (detuning < -aperture * fref)
                bb = 1'b1;
            else
                bb = 1'($random(seed));
        end else if (ref_running) begin
            beat_phase += (ring - fref) * 4.0 / ring;
            beat_phase -= $floor(beat_phase);
            bb = beat_phase < 0.5;
        end else begin
            bb = 1'($random(seed));
        end
    end

    // output rule on every clk4 cycle
    logic [3:0] expected_oe;
    bit  rule_armed  = 1'b0;
    int  rule_faults = 0;
    int  edge_faults = 0;
    real last_rise   = 0.0;

    always @(posedge clk4) last_rise = $realtime;

    always @(oe) if (dut.reset_n === 1'b1 && $realtime != last_rise) edge_faults++;

    always @(negedge clk4) begin
        if (rule_armed && dut.reset_n === 1'b1 && oe !== expected_oe) rule_faults++;
        expected_oe = (dut.output_enable & {4{lock}}) | dut.output_force;
        rule_armed = dut.reset_n === 1'b1;
    end

    // states visited since the last clear
    bit [7:0] visited;

    always @(posedge clk4) if (dut.reset_n === 1'b1) visited[dut.state[2:0]] = 1'b1;

    // band searches begun from tracking
    int restarts = 0;

    always @(posedge clk4) if (dut.reset_n === 1'b1 && dut.seq.state == dut.seq.TRACK && dut.seq.state_next == dut.seq.BAND) restarts++;

    // lock flag while the band in use is a given one
    int wrong_band  = -1;
    int false_locks = 0;

    always @(posedge clk4) if (lock === 1'b1 && band_of(band_t) == wrong_band) false_locks++;

    // detuning as trim acquisition hands over to tracking
    real acquired = 0.0;

    always @(posedge inj_en) begin
        @(negedge clk4);
        if (!dut.seq.warm) acquired = (free_running() - fref) / fref;
    end

    task automatic check(string name, bit ok, string detail);
        if (ok) begin
            $display("PASS %s %s", name, detail);
        end else begin
            $display("FAIL %s %s", name, detail);
            failures++;
        end
    endtask

    // APB
    task automatic transfer(bit write, logic [4:0] address, logic [31:0] data,
                            output logic [31:0] read_data, output bit error);
        @(posedge pclk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(posedge pclk);
        #1;
        penable   = 1'b1;
        read_data = 'x;
        error     = 1'b1;
        for (int i = 0; i < 200; i++) begin
            @(negedge pclk);
            if (pready) begin
                read_data = prdata;
                error     = pslverr;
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

    task automatic write(logic [4:0] address, logic [31:0] data);
        logic [31:0] ignored;
        bit error;
        transfer(1'b1, address, data, ignored, error);
        if (error) check("apb_write", 1'b0, $sformatf("pslverr on a write to %h", address));
    endtask

    task automatic read(logic [4:0] address, output logic [31:0] data);
        bit error;
        transfer(1'b0, address, 32'd0, data, error);
        if (error) check("apb_read", 1'b0, $sformatf("pslverr on a read of %h", address));
    endtask

    // time from now to the next rising edge of the watched signal, or -1 past the limit
    logic probe = 1'b0;
    bit   use_probe = 1'b0;
    logic watched;

    assign watched = use_probe ? probe : lock;

    task automatic time_to_rise(real limit, output real elapsed);
        real start;

        start = $realtime;
        elapsed = -1.0;
        fork
            begin
                @(posedge watched);
                elapsed = $realtime - start;
            end
            #(limit);
        join_any
        disable fork;
    endtask

    task automatic chip_reset(real reference);
        rst_n   = 1'b0;
        presetn = 1'b0;
        fref = reference;
        drift = 0.0;
        ref_running = 1'b1;
        #(50000.0);
        @(posedge pclk);
        #1 presetn = 1'b1;
        #(20000.0);
        rst_n = 1'b1;
    endtask

    // the status is a snapshot some tens of nanoseconds old, so it is read a little later
    task automatic codes(output int band, output int code, output int state);
        logic [31:0] value;
        #(200000.0);
        read(CODES, value);
        band = int'(value[18:16]);
        code = int'(value[9:0]);
        read(STATUS, value);
        state = int'(value[11:8]);
    endtask

    // cold start to the lock flag
    task automatic cold(string name, real reference, real ring_span);
        real elapsed;
        int band;
        int code;
        int state;

        span = ring_span;
        chip_reset(reference);
        time_to_rise(LOCK_LIMIT + 2.0e6, elapsed);
        codes(band, code, state);
        check(name, elapsed > 0 && elapsed <= LOCK_LIMIT && state == LOCK_STATE && injected && oe === 4'hF,
              $sformatf("fref %.0f MHz span %.2f: lock %.3f us, band %0d trim %0d, state %0d, oe %h, detuning %.3f%%",
                        reference / 1e6, ring_span, elapsed / 1e6, band, code, state, oe, 100.0 * detuning / fref));
        $display("lock_time case=%s fref_mhz=%.0f time_us=%.3f", name, reference / 1e6, elapsed / 1e6);
        span = 0.27;
    endtask

    task automatic lock_at(real reference, output int band, output int code);
        real elapsed;
        int state;
        chip_reset(reference);
        time_to_rise(LOCK_LIMIT + 2.0e6, elapsed);
        codes(band, code, state);
        if (elapsed < 0) check("setup_lock", 1'b0, $sformatf("no lock at %.0f MHz", reference / 1e6));
    endtask

    initial begin
        real elapsed;
        logic [31:0] value;
        int band;
        int code;
        int state;
        int held_code;
        real relocked;
        int low_cycles;
        bit held;

        // both resets asserted before any clock edge
        #1 rst_n = 1'b0;
        presetn = 1'b0;
        #1 check("reset_known", ^{band_t, trim, inj_en, oe, lock, prdata, pready, pslverr} !== 1'bx,
                 $sformatf("band_t %b trim %b inj_en %b oe %b lock %b pready %b pslverr %b", band_t, trim, inj_en, oe,
                           lock, pready, pslverr));

        // the timer on a probe with known edges
        use_probe = 1'b1;
        fork
            #(3.25e6) probe = 1'b1;
            time_to_rise(10.0e6, elapsed);
        join
        check("timer_known", elapsed >= 3.25e6 - 1.0 && elapsed <= 3.25e6 + 1.0, $sformatf("%.6f us for 3.25", elapsed / 1e6));
        fork
            begin
                #(1.0e6) probe = 1'b0;
                #(1.0e6) probe = 1'b1;
            end
            time_to_rise(10.0e6, elapsed);
        join
        check("timer_edge", elapsed >= 2.0e6 - 1.0 && elapsed <= 2.0e6 + 1.0, $sformatf("%.6f us for the rise at 2", elapsed / 1e6));
        probe = 1'b0;
        time_to_rise(1.0e6, elapsed);
        check("timer_missing", elapsed < 0, $sformatf("%.4f for a signal that never rises", elapsed));
        use_probe = 1'b0;

        // cold starts
        cold("cold_800", 0.8e9, 0.27);
        cold("cold_900", 0.9e9, 0.27);
        cold("cold_1000", 1.0e9, 0.27);
        cold("cold_850", 0.85e9, 0.27);
        cold("cold_950", 0.95e9, 0.27);
        // between the middles of bands 3 and 4, and at the ends of the expected trim slopes
        cold("cold_boundary", 1.25e9 / (1.085 ** 3.5), 0.27);
        cold("cold_800_steep", 0.8e9, 0.33);
        cold("cold_1000_shallow", 1.0e9, 0.21);

        // references across the range, three trim slopes and three band placements
        begin
            real   worst_time;
            real   worst_acquired;
            int    runs;
            int    misses;
            string worst_case;

            worst_time = 0.0;
            worst_acquired = 0.0;
            runs = 0;
            misses = 0;
            worst_case = "";
            for (int placement = 0; placement < 3; placement++) begin
                centre = 1.25e9 * (placement == 0 ? 1.0 : placement == 1 ? 0.97 : 1.03);
                for (int slope = 0; slope < 3; slope++) begin
                    span = slope == 0 ? 0.21 : slope == 1 ? 0.27 : 0.33;
                    for (int step = 0; step <= 20; step++) begin
                        chip_reset(0.8e9 + step * 10.0e6);
                        time_to_rise(LOCK_LIMIT + 2.0e6, elapsed);
                        runs++;
                        if (elapsed < 0 || elapsed > LOCK_LIMIT || !injected) misses++;
                        if (elapsed > worst_time || elapsed < 0) begin
                            worst_time = elapsed < 0 ? 1.0e12 : elapsed;
                            worst_case = $sformatf("%.0f MHz, centre %.3f GHz, span %.2f", fref / 1e6, centre / 1e9, span);
                        end
                        if ((acquired < 0 ? -acquired : acquired) > worst_acquired)
                            worst_acquired = acquired < 0 ? -acquired : acquired;
                    end
                end
            end
            centre = 1.25e9;
            span = 0.27;
            check("cold_sweep", misses == 0, $sformatf("%0d of %0d runs missed; slowest lock %.3f us (%s); worst detuning after acquisition %.3f%%",
                                                       misses, runs, worst_time / 1e6, worst_case, 100.0 * worst_acquired));
        end

        // a reference outside the range
        for (int i = 0; i < 2; i++) begin
            real reference;
            reference = i == 0 ? 1.6e9 : 0.5e9;
            chip_reset(reference);
            #(LOCK_LIMIT);
            read(STATUS, value);
            low_cycles = 0;
            repeat (500) begin
                @(posedge clk4);
                #1 if (oe === 4'h0 && inj_en === 1'b0 && lock === 1'b0) low_cycles++;
            end
            check(i == 0 ? "out_of_range_high" : "out_of_range_low",
                  value[2] && value[11:8] == FAIL_STATE && !value[0] && low_cycles == 500,
                  $sformatf("fref %.0f MHz: STATUS %h, outputs low %0d of 500 cycles", reference / 1e6, value, low_cycles));
        end
        write(CTRL, 32'h0001_00F0);
        #(100000.0);
        read(STATUS, value);
        check("fail_restart", !value[2] && value[11:8] != FAIL_STATE, $sformatf("STATUS %h after restart", value));

        // reference lost and returned
        lock_at(0.9e9, band, code);
        ref_running = 1'b0;
        #(1.0e6);
        read(STATUS, value);
        held_code = int'(trim);
        #(2.0e6);
        check("ref_lost", value[1] && value[11:8] == LOST_STATE && !lock && oe === 4'h0 && int'(trim) == held_code,
              $sformatf("STATUS %h, trim %0d then %0d", value, held_code, trim));
        ref_running = 1'b1;
        time_to_rise(LOCK_LIMIT + 2.0e6, elapsed);
        #(200000.0);
        read(STATUS, value);
        check("ref_returned", elapsed > 0 && elapsed <= LOCK_LIMIT && !value[1] && value[0],
              $sformatf("lock %.3f us after ref4 returned, STATUS %h", elapsed / 1e6, value));

        // warm start with the right codes
        lock_at(0.9e9, band, code);
        write(BAND, 32'(band));
        write(TRIM, 32'(code));
        visited = '0;
        write(CTRL, 32'h0001_00F3);
        time_to_rise(LOCK_LIMIT, elapsed);
        check("warm_right", elapsed > 0 && elapsed < 3.0e6 && !visited[BAND_STATE] && visited[PULL_STATE],
              $sformatf("lock %.3f us after the write, states visited %b", elapsed / 1e6, visited));

        // warm start one band off
        wrong_band = band == 7 ? 6 : band + 1;
        false_locks = 0;
        write(BAND, 32'(wrong_band));
        visited = '0;
        write(CTRL, 32'h0001_00F3);
        time_to_rise(LOCK_LIMIT + 2.0e6, elapsed);
        codes(band, code, state);
        check("warm_band_off", elapsed > 0 && elapsed <= LOCK_LIMIT && visited[TRACK_STATE] && visited[BAND_STATE]
              && false_locks == 0 && band != wrong_band,
              $sformatf("lock %.3f us after the write in band %0d, preset band %0d, states visited %b, %0d cycles locked in the preset band",
                        elapsed / 1e6, band, wrong_band, visited, false_locks));
        wrong_band = -1;

        // band override
        write(CTRL, 32'h0000_00F2);
        write(BAND, 32'(band));
        visited = '0;
        write(CTRL, 32'h0001_00F2);
        time_to_rise(LOCK_LIMIT, elapsed);
        read(CODES, value);
        check("band_override", elapsed > 0 && !visited[BAND_STATE] && int'(value[18:16]) == band,
              $sformatf("lock %.3f us in band %0d with band %0d set, states visited %b", elapsed / 1e6, value[18:16], band, visited));

        // lock lost in normal mode restarts band search
        lock_at(0.9e9, band, code);
        visited = '0;
        drift = 0.2;
        time_to_rise(3.0 * LOCK_LIMIT, elapsed);
        read(CODES, value);
        check("lost_restart", elapsed > 0 && visited[BAND_STATE] && int'(value[18:16]) != band && injected,
              $sformatf("lock %.3f us after a 20%% step, band %0d then %0d, states visited %b",
                        elapsed / 1e6, band, value[18:16], visited));

        // hold: a frozen ring drifting inside the lock range keeps its flag
        lock_at(0.9e9, band, code);
        write(CTRL, 32'h0000_00F1);
        held_code = int'(trim);
        drift = 0.005;
        held = 1'b1;
        repeat (1500) begin
            @(posedge clk4);
            #1 if (!lock || int'(trim) != held_code) held = 1'b0;
        end
        check("hold_drift", held && injected, $sformatf("lock held and trim at %0d with the ring 0.5%% fast", held_code));

        drift = 0.2;
        visited = '0;
        #(2.0e6);
        check("hold_slip", !lock && !visited[BAND_STATE], $sformatf("lock %0d, states visited %b after a 20%% step", lock, visited));

        // a slip after a warm lock: in normal mode the ring relocks in tracking, and in hold it stays unlocked
        lock_at(0.9e9, band, code);
        write(BAND, 32'(band));
        write(TRIM, 32'(code));
        write(CTRL, 32'h0001_00F3);
        time_to_rise(LOCK_LIMIT, elapsed);
        write(CTRL, 32'h0000_00F0);
        visited = '0;
        drift = 0.2;
        fork
            @(negedge lock);
            #(1.0e6);
        join_any
        disable fork;
        drift = 0.0;
        time_to_rise(LOCK_LIMIT, relocked);
        check("warm_normal_slip", elapsed > 0 && relocked > 0 && visited[TRACK_STATE] && !visited[BAND_STATE]
              && !visited[BIAS_STATE] && injected,
              $sformatf("warm lock %.3f us, relock %.3f us after a 20%% step and back, states visited %b",
                        elapsed / 1e6, relocked / 1e6, visited));

        write(CTRL, 32'h0001_00F3);
        time_to_rise(LOCK_LIMIT, elapsed);
        write(CTRL, 32'h0000_00F1);
        drift = 0.2;
        visited = '0;
        #(2.0e6);
        check("warm_hold_slip", elapsed > 0 && !lock && !visited[BAND_STATE] && inj_en === 1'b1,
              $sformatf("warm lock %.3f us, then lock %0d, inj_en %b, states visited %b after a 20%% step in hold",
                        elapsed / 1e6, lock, inj_en, visited));

        // a detector stuck late: calibration succeeds, lock never comes, and restarts run out
        lock_at(0.9e9, band, code);
        stuck_late = 1'b1;
        visited = '0;
        restarts = 0;
        #(60.0e6);
        read(STATUS, value);
        check("retry_fail", value[2] && value[11:8] == FAIL_STATE && restarts == 3 && !lock,
              $sformatf("STATUS %h after %0d restarts from a lost lock", value, restarts));
        stuck_late = 1'b0;

        // output enables and forces
        write(CTRL, 32'h0001_0850);
        time_to_rise(LOCK_LIMIT + 2.0e6, elapsed);
        repeat (4) @(posedge clk4);
        #1 value[3:0] = oe;
        ref_running = 1'b0;
        #(1.0e6);
        check("output_enable", elapsed > 0 && value[3:0] == 4'hD && oe === 4'h8,
              $sformatf("oe %h in lock and %h without it, enable 5 and force 8", value[3:0], oe));
        ref_running = 1'b1;

        check("output_rule", rule_faults == 0, $sformatf("%0d clk4 cycles broke oe = (enable and lock) or force", rule_faults));
        check("oe_at_clk4_edges", edge_faults == 0, $sformatf("%0d changes of oe away from a clk4 edge", edge_faults));

        if (failures != 0)
            $fatal(1, "%0d checks failed", failures);
        $display("DONE");
        $finish;
    end

endmodule
