`timescale 1ps/1fs

module napec_model_tb;

    import napec_model_pkg::*;

    localparam logic [4:0] CTRL   = 5'h00;
    localparam logic [4:0] BAND   = 5'h04;
    localparam logic [4:0] TRIM   = 5'h08;
    localparam logic [4:0] STATUS = 5'h0C;
    localparam logic [4:0] CODES  = 5'h10;

    localparam real PCLK_S       = 10.0e-9;
    localparam int  APB_LIMIT    = 200;
    localparam int  LOCK_CYCLES  = 1000;
    localparam int  RESET_CYCLES = 20;
    localparam int  TRACE_LEAD   = 100;
    localparam int  RESET_SAMPLES = 16;

    // core and logic
    logic        ref_in = 1'b0;
    real         vdd;
    real         temp;
    wire  [6:0]  band_t;
    wire  [9:0]  trim;
    wire         inj_en;
    wire  [3:0]  oe;
    wire         lock;
    wire  [3:0]  ph;
    wire         clk4;
    wire         ref4;
    wire         bb;
    real         phase_s;
    real         ring_hz;
    logic        rst_n;
    logic        pclk = 1'b0;
    logic        presetn;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:0]  paddr = 5'h0;
    logic [31:0] pwdata = 32'h0;
    wire  [31:0] prdata;
    wire         pready;
    wire         pslverr;

    napec_core_model core (
        .ref_in  (ref_in),
        .vdd     (vdd),
        .temp    (temp),
        .band_t  (band_t),
        .trim    (trim),
        .inj_en  (inj_en),
        .oe      (oe),
        .ph      (ph),
        .clk4    (clk4),
        .ref4    (ref4),
        .bb      (bb),
        .phase_s (phase_s),
        .ring_hz (ring_hz)
    );

    napec_ctrl ctrl (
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

    always #5000 pclk = ~pclk;

    // case and its arguments
    string case_name;
    real   fref_hz;
    real   ring_phase;
    real   vdd_to;
    real   temp_to;
    real   ramp_s;
    real   step_codes;
    int    step_cycles;
    int    step_lead;
    real   step_s;
    int    after_mode;
    bit    phase_given;
    real   vdd_fit;
    real   temp_fit;
    real   vdd_coeff;
    real   temp_coeff;
    real   band_hz [BANDS];
    real   slope_hz [BANDS];

    function automatic real argument(string name, real default_value);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return default_value;
    endfunction

    // reference at the pin, its timeline running on while it is stopped
    real ref_hz;
    bit  ref_armed = 1'b0;
    bit  ref_on = 1'b1;
    real ref_next_s = 0.0;
    real ref_rise_s = -1.0;

    // A phase step moves ref_next_s later while the generator waits, so it waits again.
    always begin
        wait (ref_armed);
        while (femtoseconds(ref_next_s) > femtoseconds_at($realtime))
            wait_until(ref_next_s, $realtime);
        if (ref_in)
            ref_in = 1'b0;
        else if (ref_on) begin
            ref_in = 1'b1;
            ref_rise_s = seconds_of($realtime);
        end
        ref_next_s = ref_next_s + 0.5 / ref_hz;
    end

    // checks
    int failed_checks = 0;

    task automatic check(string name, bit ok, string detail);
        if (ok)
            $display("CHECK PASS %s", name);
        else begin
            $display("CHECK FAIL %s %s", name, detail);
            failed_checks++;
        end
    endtask

    // Icarus loses a string chosen by the ternary operator, so details are chosen here.
    function automatic string pick(bit first, string when_true, string when_false);
        if (first)
            return when_true;
        return when_false;
    endfunction

    task automatic result(string key, real value);
        $display("model_result %s %.9g", key, value);
    endtask

    task automatic result_time(string key, real value);
        if (value < 0.0)
            $display("model_result %s inf", key);
        else
            $display("model_result %s %.9g", key, value);
    endtask

    // lock history
    real release_s = -1.0;
    real first_lock_s = -1.0;
    real lock_fell_s = -1.0;
    real unlocked_s = 0.0;
    int  lock_rises = 0;
    int  restarts = 0;

    always @(posedge lock) begin
        if (first_lock_s < 0.0)
            first_lock_s = seconds_of($realtime);
        else if (lock_fell_s >= 0.0)
            unlocked_s = unlocked_s + seconds_of($realtime) - lock_fell_s;
        lock_rises++;
    end

    always @(negedge lock)
        if (first_lock_s >= 0.0 && rst_n === 1'b1)
            lock_fell_s = seconds_of($realtime);

    always @(negedge inj_en)
        if (first_lock_s >= 0.0 && rst_n === 1'b1)
            restarts++;

    // entries into band search, from the sequencer's state
    localparam logic [3:0] SEARCH_STATE = 4'd1;
    int         band_searches = 0;
    logic [3:0] last_state = 4'd0;

    always @(negedge clk4)
        if (rst_n === 1'b1) begin
            if (ctrl.state == SEARCH_STATE && last_state != SEARCH_STATE)
                band_searches++;
            last_state = ctrl.state;
        end

    // ring against the reference when injection first comes on after reset
    real handover = 0.0;
    bit  handed_over = 1'b0;

    always @(posedge inj_en)
        if (rst_n === 1'b1 && !handed_over) begin
            handover = ring_hz / ref_hz - 1.0;
            handed_over = 1'b1;
        end

    function automatic real unlocked_total();
        if (lock !== 1'b1 && lock_fell_s >= 0.0)
            return unlocked_s + seconds_of($realtime) - lock_fell_s;
        return unlocked_s;
    endfunction

    // No cycle slip while the lock flag is high: the phase sampled half a reference period after
    // each rising edge must not jump by an eighth of a period from the edge before. A pair with a
    // gap in the reference between them is not judged.
    int  slips = 0;
    int  slip_pairs = 0;
    // slips after a step that the case makes on purpose, judged by the case itself
    bit  slips_expected = 1'b0;
    int  expected_slips = 0;
    real last_phase_s = 0.0;
    real last_sample_s = -1.0;
    bit  last_locked = 1'b0;
    bit  tracing_phase = 1'b0;

    always @(negedge ref_in) begin
        real now;
        real period;
        now = seconds_of($realtime);
        period = 1.0 / ref_hz;
        if (tracing_phase)
            $display("model_trace phase %.12e %.6e", ref_rise_s, phase_s);
        if (lock === 1'b1 && last_locked && last_sample_s >= 0.0 && now - last_sample_s < 1.5 * period) begin
            slip_pairs++;
            if (slips_expected && (phase_s - last_phase_s > period / 8.0 || last_phase_s - phase_s > period / 8.0)) begin
                expected_slips++;
            end else if (phase_s - last_phase_s > period / 8.0 || last_phase_s - phase_s > period / 8.0) begin
                slips++;
                if (slips <= 4)
                    $display("slip at %.4f us: phase %.2f ps after %.2f ps", now * 1.0e6,
                             phase_s * 1.0e12, last_phase_s * 1.0e12);
            end
        end
        last_locked = lock === 1'b1;
        last_phase_s = phase_s;
        last_sample_s = now;
    end

    // The logic changes oe only at a rising edge of clk4.
    real last_clk4_s = -1.0;
    int  oe_off_edge = 0;

    always @(posedge clk4)
        last_clk4_s = seconds_of($realtime);

    always @(oe)
        if (rst_n === 1'b1 && seconds_of($realtime) != last_clk4_s)
            oe_off_edge++;

    // Output pulses. While the lock flag is high every high and low time between two edges must
    // reach 40% of the output period at four times the reference. A phase that is not forced on
    // must not rise while the flag is low, once the enables have had 100 ns to follow it.
    real ph_edge_s [4] = '{-1.0, -1.0, -1.0, -1.0};
    int  ph_rises [4] = '{0, 0, 0, 0};
    int  ph_rises_unlocked = 0;
    int  short_pulses = 0;
    bit  edge_locked [4] = '{1'b0, 1'b0, 1'b0, 1'b0};
    logic [3:0] ph_last = 4'b0;
    logic [3:0] force_bits = 4'h0;

    always @(ph) begin
        real now;
        now = seconds_of($realtime);
        for (int k = 0; k < 4; k++)
            if (ph[k] !== ph_last[k]) begin
                if (ph_edge_s[k] >= 0.0 && edge_locked[k] && lock === 1'b1
                    && now - ph_edge_s[k] < 0.4 / (4.0 * ref_hz)) begin
                    short_pulses++;
                    if (short_pulses <= 4)
                        $display("short pulse on phase %0d at %.4f us: %.2f ps", k, now * 1.0e6,
                                 (now - ph_edge_s[k]) * 1.0e12);
                end
                ph_edge_s[k] = now;
                edge_locked[k] = lock === 1'b1;
                if (ph[k] === 1'b1) begin
                    ph_rises[k]++;
                    if (lock !== 1'b1 && force_bits[k] == 1'b0
                        && (first_lock_s < 0.0 || now - lock_fell_s > 100.0e-9))
                        ph_rises_unlocked++;
                end
            end
        ph_last = ph;
    end

    // registers
    int apb_errors = 0;

    // APB3 transfer. The bus is driven at falling edges of pclk and pready is read 1 ps after them,
    // so nothing the testbench does shares a time step with the logic's rising edges.
    task automatic apb(input bit write, input logic [4:0] address, input logic [31:0] data,
                       output logic [31:0] read_data, output bit error, output int waited);
        @(negedge pclk);
        psel = 1'b1;
        penable = 1'b0;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(negedge pclk);
        penable = 1'b1;
        waited = 0;
        forever begin
            #1;
            if (pready === 1'b1 || waited >= APB_LIMIT)
                break;
            waited++;
            @(negedge pclk);
        end
        read_data = prdata;
        error = pslverr === 1'b1 || pready !== 1'b1;
        @(negedge pclk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic write_register(logic [4:0] address, logic [31:0] data);
        logic [31:0] ignored;
        bit          error;
        int          waited;
        apb(1'b1, address, data, ignored, error, waited);
        if (error) begin
            apb_errors++;
            $display("write of %h to %h failed after %0d cycles", data, address, waited);
        end
    endtask

    task automatic read_register(logic [4:0] address, output logic [31:0] data);
        bit error;
        int waited;
        apb(1'b0, address, 32'h0, data, error, waited);
        if (error) begin
            apb_errors++;
            $display("read of %h failed", address);
        end
    endtask

    function automatic logic [31:0] ctrl_word(logic [1:0] mode, logic [3:0] enable, logic [3:0] force_on,
                                              bit restart);
        return {15'b0, restart, 4'b0, force_on, enable, 2'b0, mode};
    endfunction

    // while the write crosses into clk4 either value of a force bit may be in use
    task automatic set_ctrl(logic [1:0] mode, logic [3:0] enable, logic [3:0] force_on, bit restart);
        force_bits = force_bits | force_on;
        write_register(CTRL, ctrl_word(mode, enable, force_on, restart));
        force_bits = force_on;
    endtask

    // The model's clk4 is forced low to stop the logic's clock. Icarus takes the force only in an
    // always block, not in a task.
    bit clk4_stopped = 1'b0;

    always @(clk4_stopped)
        if (clk4_stopped)
            force core.clk4 = 1'b0;
        else
            release core.clk4;

    task automatic stop_clk4(bit stop);
        clk4_stopped = stop;
    endtask

    // waits, counted in pclk cycles
    task automatic wait_cycles(int cycles);
        repeat (cycles) @(posedge pclk);
    endtask

    task automatic wait_lock(int cycles, output bit locked);
        for (int i = 0; i < cycles && lock !== 1'b1; i++)
            @(posedge pclk);
        locked = lock === 1'b1;
    endtask

    task automatic wait_unlock(int cycles, output bit unlocked);
        for (int i = 0; i < cycles && lock === 1'b1; i++)
            @(posedge pclk);
        unlocked = lock !== 1'b1;
    endtask

    function automatic int band_in_use();
        return thermometer_band(band_t);
    endfunction

    // free-running frequency of a trim step at the codes in use, vdd and temp
    function automatic real step_hz();
        return slope_hz[band_in_use()] * (1.0 + vdd_coeff * (vdd - vdd_fit)) * (1.0 + temp_coeff * (temp - temp_fit));
    endfunction

    // the nearest band to the one in use whose trim reaches fref with a margin of 64 codes
    function automatic int other_band(int band);
        int chosen;
        chosen = band;
        for (int offset = BANDS - 1; offset >= -(BANDS - 1); offset--) begin
            int  candidate;
            real code;
            candidate = band + offset;
            if (offset != 0 && candidate >= 0 && candidate < BANDS) begin
                code = TRIM_MID + (ref_hz - band_hz[candidate]) / slope_hz[candidate];
                if (code > 64.0 && code < 960.0 && (chosen == band || (offset < 0 ? -offset : offset)
                                                    <= (chosen > band ? chosen - band : band - chosen)))
                    chosen = candidate;
            end
        end
        return chosen;
    endfunction

    // Each phase in enable must run at four times the reference and the others must stay low.
    int rises_from [4];

    task automatic check_running(string name, logic [3:0] enable, int cycles);
        int  rises [4];
        int  least;
        bit  ok;
        for (int k = 0; k < 4; k++)
            rises_from[k] = ph_rises[k];
        wait_cycles(cycles);
        least = int'(0.9 * 4.0 * ref_hz * cycles * PCLK_S);
        ok = 1'b1;
        for (int k = 0; k < 4; k++) begin
            rises[k] = ph_rises[k] - rises_from[k];
            if (enable[k] ? rises[k] < least : rises[k] != 0)
                ok = 1'b0;
        end
        check(name, ok, $sformatf("rises %0d %0d %0d %0d in %0d cycles for enable %b, at least %0d each",
                                  rises[0], rises[1], rises[2], rises[3], cycles, enable, least));
    endtask

    task automatic read_codes(output int band, output int code);
        logic [31:0] value;
        read_register(CODES, value);
        band = int'(value[18:16]);
        code = int'(value[9:0]);
    endtask

    task automatic read_status(output logic [31:0] value);
        read_register(STATUS, value);
    endtask

    // with +trace_lock, the codes and the lock flag every TRACE_CYCLES pclk cycles, for the lock transient
    localparam int TRACE_CYCLES = 4;
    bit tracing_lock = 1'b0;
    int trace_count = 0;
    always @(posedge pclk) begin
        if (tracing_lock && rst_n === 1'b1) begin
            if (trace_count % TRACE_CYCLES == 0) begin
                $display("model_trace lock_trim %.12e %0d", seconds_of($realtime), trim);
                $display("model_trace lock_band %.12e %0d", seconds_of($realtime), thermometer_band(band_t));
                $display("model_trace lock_flag %.12e %0d", seconds_of($realtime), lock === 1'b1);
            end
            trace_count++;
        end
    end

    // cold start: reset released with the ring at ring_phase, lock within 10 us
    real waited_s = -1.0;
    task automatic cold_start(output bit locked, output real lock_time_s);
        wait_lock(LOCK_CYCLES * 3 / 2, locked);
        lock_time_s = locked ? first_lock_s - release_s : -1.0;
        waited_s = seconds_of($realtime) - release_s;
    endtask

    task automatic lock_or_fail(string name, output bit locked);
        real lock_time_s;
        cold_start(locked, lock_time_s);
        check(name, locked && lock_time_s <= 10.0e-6,
              pick(locked, $sformatf("lock after %.3f us", lock_time_s * 1.0e6),
                   $sformatf("no lock in 15 us")));
    endtask

    // cases
    task automatic run_cold();
        bit          locked;
        real         lock_time_s;
        int          band;
        int          code;
        logic [31:0] status;
        cold_start(locked, lock_time_s);
        check("lock_within_10us", locked && lock_time_s <= 10.0e-6,
              pick(locked, $sformatf("lock after %.3f us", lock_time_s * 1.0e6),
                   $sformatf("no lock in 15 us")));
        if (locked) begin
            wait_cycles(20);
            check_running("outputs_after_lock", 4'hF, 50);
        end
        read_codes(band, code);
        read_status(status);
        check("no_cal_fail", status[2] == 1'b0, "cal_fail set");
        result_time("lock_time_s", lock_time_s);
        result("waited_s", waited_s);
        result("band", band);
        result("trim", code);
        result("cal_fail", status[2]);
        if (handed_over)
            result("handover_detuning", handover);
    endtask

    task automatic run_out_of_range();
        logic [31:0] status;
        bit          failed;
        failed = 1'b0;
        for (int poll = 0; poll < 60 && !failed; poll++) begin
            wait_cycles(50);
            read_status(status);
            failed = status[2];
        end
        wait_cycles(20);
        read_status(status);
        check("cal_fail_set", status[2] == 1'b1, $sformatf("STATUS %h after 30 us", status));
        check("never_locked", first_lock_s < 0.0, "the lock flag rose");
        check("outputs_low", oe == 4'b0 && ph == 4'b0 && ph_rises[0] + ph_rises[1] + ph_rises[2] + ph_rises[3] == 0,
              $sformatf("oe %b, %0d rises", oe, ph_rises[0] + ph_rises[1] + ph_rises[2] + ph_rises[3]));
        check("injection_off", inj_en === 1'b0, "inj_en high in the failure state");
        result("cal_fail", status[2]);
        result("state", status[11:8]);
    endtask

    task automatic run_ref_lost();
        bit          locked;
        bit          seen;
        logic [31:0] status;
        logic [9:0]  frozen;
        bit          moved;
        real         return_s;
        lock_or_fail("lock_before_loss", locked);
        wait_cycles(20);
        ref_on = 1'b0;
        seen = 1'b0;
        moved = 1'b0;
        for (int poll = 0; poll < 30; poll++) begin
            wait_cycles(10);
            read_status(status);
            if (!seen && status[1]) begin
                seen = 1'b1;
                frozen = trim;
            end else if (seen && trim !== frozen)
                moved = 1'b1;
        end
        check("ref_lost_set", seen, "STATUS.ref_lost stayed low for 3 us without the reference");
        check("lock_dropped", lock === 1'b0, "the lock flag stayed high without the reference");
        check("tracking_frozen", seen && !moved, "the trim moved while the reference was lost");
        ref_on = 1'b1;
        return_s = seconds_of($realtime);
        wait_lock(LOCK_CYCLES * 3 / 2, locked);
        check("relock_within_10us", locked && seconds_of($realtime) - return_s <= 10.0e-6,
              pick(locked, $sformatf("relock after %.3f us", (seconds_of($realtime) - return_s) * 1.0e6),
                   $sformatf("no relock in 15 us")));
        read_status(status);
        check("ref_lost_cleared", status[1] == 1'b0, $sformatf("STATUS %h after relock", status));
        if (locked)
            result("relock_time_s", seconds_of($realtime) - return_s);
    endtask

    task automatic run_clk4_stop();
        bit          locked;
        logic [31:0] status;
        bit          error;
        int          waited;
        lock_or_fail("lock_before_stop", locked);
        stop_clk4(1'b1);
        wait_cycles(100);
        apb(1'b0, STATUS, 32'h0, status, error, waited);
        check("status_read_without_clk4", !error && waited == 0,
              $sformatf("read took %0d wait cycles, pslverr %b", waited, error));
        check("ring_fail_set", status[3] == 1'b1, $sformatf("STATUS %h with clk4 stopped for 1 us", status));
        stop_clk4(1'b0);
        result("ring_fail", status[3]);
    endtask

    task automatic run_write_timeout();
        logic [31:0] status;
        logic [31:0] ignored;
        bit          error;
        int          waited;
        wait_cycles(20);
        stop_clk4(1'b1);
        wait_cycles(10);
        apb(1'b1, CTRL, ctrl_word(2'd0, 4'hF, 4'h0, 1'b0), ignored, error, waited);
        check("write_timed_out", error && waited >= 60 && waited <= 70,
              $sformatf("pslverr %b after %0d wait cycles", error, waited));
        read_status(status);
        check("timeout_set", status[4] == 1'b1, $sformatf("STATUS %h", status));
        write_register(STATUS, 32'h10);
        read_status(status);
        check("timeout_cleared", status[4] == 1'b0, $sformatf("STATUS %h after writing 1 to bit 4", status));
        stop_clk4(1'b0);
        result("timeout_wait_cycles", waited);
    endtask

    task automatic run_warm(bit wrong_band);
        bit  locked;
        int  band;
        int  code;
        int  preset_band;
        int  preset_trim;
        int  earlier;
        real start_s;
        lock_or_fail("cold_lock", locked);
        read_codes(band, code);
        if (wrong_band) begin
            preset_band = band < BANDS - 1 ? band + 1 : band - 1;
            preset_trim = code;
        end else begin
            preset_band = band;
            preset_trim = code < 512 ? code + 400 : code - 400;
        end
        write_register(BAND, preset_band);
        write_register(TRIM, preset_trim);
        earlier = restarts;
        start_s = seconds_of($realtime);
        set_ctrl(2'd3, 4'hF, 4'h0, 1'b1);
        wait_unlock(100, locked);
        wait_lock(LOCK_CYCLES * 2, locked);
        read_codes(band, code);
        check("warm_lock_within_10us", locked && seconds_of($realtime) - start_s <= 10.0e-6,
              pick(locked, $sformatf("lock %.3f us after the warm start", (seconds_of($realtime) - start_s) * 1.0e6),
                   $sformatf("no lock 20 us after a warm start at band %0d trim %0d, now band %0d trim %0d",
                             preset_band, preset_trim, band, code)));
        check("fell_back_to_band_search", restarts > earlier + 1,
              $sformatf("injection went off %0d times after the warm start", restarts - earlier));
        result("preset_band", preset_band);
        result("preset_trim", preset_trim);
        result("band", band);
        result("trim", code);
    endtask

    task automatic run_hold();
        bit         locked;
        logic [9:0] held;
        int         rises_before;
        real        delta;
        lock_or_fail("lock_before_hold", locked);
        wait_cycles(20);
        set_ctrl(2'd1, 4'hF, 4'h0, 1'b0);
        wait_cycles(10);
        held = trim;
        rises_before = lock_rises;
        delta = 0.001 / vdd_coeff;
        for (int i = 1; i <= 100; i++) begin
            vdd = vdd_fit + delta * i / 100.0;
            @(posedge pclk);
        end
        check_running("outputs_in_hold", 4'hF, 200);
        check("lock_held", lock === 1'b1 && lock_rises == rises_before,
              $sformatf("lock %b, the flag rose %0d more times", lock, lock_rises - rises_before));
        check("trim_frozen", trim == held, $sformatf("trim moved from %0d to %0d in hold", held, trim));
        result("ring_drift", delta * vdd_coeff);
    endtask

    task automatic run_band_override();
        bit  locked;
        int  band;
        int  code;
        int  chosen;
        real start_s;
        lock_or_fail("cold_lock", locked);
        read_codes(band, code);
        chosen = other_band(band);
        write_register(BAND, chosen);
        start_s = seconds_of($realtime);
        set_ctrl(2'd2, 4'hF, 4'h0, 1'b1);
        wait_unlock(100, locked);
        wait_lock(LOCK_CYCLES * 3 / 2, locked);
        read_codes(band, code);
        check("override_lock_within_10us", locked && seconds_of($realtime) - start_s <= 10.0e-6,
              pick(locked, $sformatf("lock %.3f us after the override", (seconds_of($realtime) - start_s) * 1.0e6),
                   $sformatf("no lock in 15 us")));
        check("override_band_used", band == chosen, $sformatf("band %0d in use, %0d written", band, chosen));
        result("band", band);
        result("trim", code);
    endtask

    task automatic run_output_enable();
        bit         locked;
        logic [23:0] patterns;
        lock_or_fail("lock_before_enables", locked);
        patterns = {4'b1001, 4'b0110, 4'b1111, 4'b0000, 4'b1010, 4'b0101};
        for (int i = 0; i < 6; i++) begin
            set_ctrl(2'd0, patterns[4 * i +: 4], 4'h0, 1'b0);
            wait_cycles(5);
            check_running($sformatf("enable_%b", patterns[4 * i +: 4]), patterns[4 * i +: 4], 20);
        end
        set_ctrl(2'd0, 4'h0, 4'b0011, 1'b0);
        wait_cycles(5);
        check_running("force_0011", 4'b0011, 20);
        check("no_cut_pulse", short_pulses == 0, $sformatf("%0d short pulses", short_pulses));
    endtask

    task automatic run_forced();
        bit locked;
        set_ctrl(2'd0, 4'hF, 4'hF, 1'b0);
        wait_cycles(150);
        check("forced_before_lock", lock !== 1'b1, "the lock flag rose within 1.5 us");
        check_running("forced_outputs_run", 4'hF, 20);
        lock_or_fail("lock_when_forced", locked);
    endtask

    // The ramps run faster than tracking can follow with balanced decisions, so the flag may drop
    // and the sequence restart during them. The logic must hold lock again after them.
    task automatic run_drift();
        bit  locked;
        int  steps;
        real vdd_from;
        real temp_from;
        real end_s;
        lock_or_fail("lock_before_drift", locked);
        wait_cycles(20);
        vdd_from = vdd;
        temp_from = temp;
        steps = int'(ramp_s / PCLK_S);
        for (int i = 1; i <= steps; i++) begin
            vdd = vdd_from + (vdd_to - vdd_from) * i / steps;
            temp = temp_from + (temp_to - temp_from) * i / steps;
            @(posedge pclk);
        end
        end_s = seconds_of($realtime);
        wait_lock(LOCK_CYCLES * 3 / 2, locked);
        check("lock_within_10us_after_drift", locked && seconds_of($realtime) - end_s <= 10.0e-6,
              pick(locked, $sformatf("lock %.3f us after the ramps, %0d restarts", (seconds_of($realtime) - end_s) * 1.0e6,
                                 restarts),
                   $sformatf("no lock 15 us after the ramps, %0d restarts", restarts)));
        wait_cycles(20);
        result("unlocked_s", unlocked_total());
        result("restarts", restarts);
        result("lock_end", lock === 1'b1);
    endtask

    task automatic run_lock_lost();
        bit  locked;
        bit  unlocked;
        int  earlier;
        real restart_s;
        lock_or_fail("lock_before_step", locked);
        wait_cycles(20);
        earlier = restarts;
        slips_expected = 1'b1;
        ref_hz = ref_hz * 1.08;
        wait_unlock(LOCK_CYCLES, unlocked);
        slips_expected = 1'b0;
        check("lock_lost_after_step", unlocked, "the lock flag stayed high 10 us after an 8% reference step");
        // The count check tolerates one ref4 count, four ring cycles, so the flag falls within a few
        // slips of a lost lock, never at the first.
        check("lock_fell_within_12_slips", expected_slips <= 12,
              $sformatf("%0d slips while the flag was still high", expected_slips));
        for (int i = 0; i < LOCK_CYCLES && restarts == earlier; i++)
            @(posedge pclk);
        restart_s = seconds_of($realtime);
        check("restarted", restarts > earlier, "injection never went off for band search");
        wait_lock(LOCK_CYCLES * 3 / 2, locked);
        check("relock_within_10us", locked && seconds_of($realtime) - restart_s <= 10.0e-6,
              pick(locked, $sformatf("relock %.3f us after the restart", (seconds_of($realtime) - restart_s) * 1.0e6),
                   $sformatf("no relock in 15 us")));
        result("restarts", restarts - earlier);
    endtask

    // A warm start from the codes of a cold lock, then an 8% reference step that slips the ring in
    // the mode after_mode. In hold the step stays for 10 us and the flag must stay low. In the other
    // modes the reference returns once the flag falls and the ring must relock in tracking. Band
    // search must never follow the slip.
    task automatic run_warm_slip();
        bit         locked;
        bit         unlocked;
        int         band;
        int         code;
        int         searches;
        int         earlier;
        int         rises;
        logic [9:0] held;
        real        start_s;
        real        step_at_s;
        real        return_s;
        lock_or_fail("cold_lock", locked);
        // the cold start's own band search shows that the count of entries works
        check("cold_band_search_seen", band_searches == 1,
              $sformatf("%0d entries into band search before the cold lock", band_searches));
        read_codes(band, code);
        write_register(BAND, band);
        write_register(TRIM, code);
        searches = band_searches;
        start_s = seconds_of($realtime);
        set_ctrl(2'd3, 4'hF, 4'h0, 1'b1);
        wait_unlock(100, unlocked);
        wait_lock(LOCK_CYCLES, locked);
        check("warm_lock_within_10us", locked && seconds_of($realtime) - start_s <= 10.0e-6,
              pick(locked, $sformatf("lock %.3f us after the warm start", (seconds_of($realtime) - start_s) * 1.0e6),
                   $sformatf("no lock 10 us after a warm start at band %0d trim %0d", band, code)));
        check("warm_lock_without_band_search", band_searches == searches,
              $sformatf("%0d entries into band search before the warm lock", band_searches - searches));
        if (locked)
            result("warm_lock_time_s", seconds_of($realtime) - start_s);

        wait_cycles(20);
        set_ctrl(2'(after_mode), 4'hF, 4'h0, 1'b0);
        wait_cycles(10);
        held = trim;
        earlier = restarts;
        searches = band_searches;
        slips_expected = 1'b1;
        ref_hz = fref_hz * 1.08;
        step_at_s = seconds_of($realtime);
        wait_unlock(LOCK_CYCLES, unlocked);
        slips_expected = 1'b0;
        check("lock_lost_after_step", unlocked, "the lock flag stayed high 10 us after an 8% reference step");
        if (unlocked)
            result("unlock_time_s", seconds_of($realtime) - step_at_s);

        if (after_mode == 1) begin
            rises = lock_rises;
            wait_cycles(LOCK_CYCLES);
            check("lock_stays_low_in_hold", lock !== 1'b1 && lock_rises == rises,
                  $sformatf("lock %b, the flag rose %0d times in 10 us of slipping", lock, lock_rises - rises));
        end
        ref_hz = fref_hz;
        return_s = seconds_of($realtime);
        wait_lock(LOCK_CYCLES * 3 / 2, locked);
        check("relock_within_10us", locked && seconds_of($realtime) - return_s <= 10.0e-6,
              pick(locked, $sformatf("relock %.3f us after the reference returned", (seconds_of($realtime) - return_s) * 1.0e6),
                   $sformatf("no relock 15 us after the reference returned")));
        if (locked)
            result("relock_time_s", seconds_of($realtime) - return_s);
        wait_cycles(20);

        check("no_band_search_after_slip", band_searches == searches,
              $sformatf("%0d entries into band search after the slip", band_searches - searches));
        check("injection_kept", restarts == earlier,
              $sformatf("injection went off %0d times after the slip", restarts - earlier));
        if (after_mode == 1)
            check("trim_frozen", trim == held, $sformatf("trim moved from %0d to %0d in hold", held, trim));
        result("band", band);
        result("trim", code);
        result("band_searches", band_searches - searches);
        result("restarts", restarts - earlier);
    endtask

    task automatic run_freq_step();
        bit  locked;
        real step;
        lock_or_fail("lock_before_step", locked);
        wait_cycles(200);
        step = step_codes * step_hz();
        for (int i = 0; i < step_cycles; i++) begin
            if (i == step_lead) begin
                ref_hz = ref_hz + step;
                result("step_at_s", seconds_of($realtime));
            end
            // the level before the step is read over the last TRACE_LEAD cycles ahead of it
            if (i >= step_lead - TRACE_LEAD)
                $display("model_trace trim %.12e %.6f", seconds_of($realtime),
                         real'(ctrl.track.position) / real'(1 << ($bits(ctrl.track.position) - 10)));
            @(posedge pclk);
        end
        result("step_hz", step);
        result("band", band_in_use());
    endtask

    task automatic run_phase_step();
        bit locked;
        lock_or_fail("lock_before_step", locked);
        wait_cycles(200);
        @(negedge ref_in);
        tracing_phase = 1'b1;
        repeat (32) @(negedge ref_in);
        ref_next_s = ref_next_s + step_s;
        @(posedge ref_in);
        result("step_at_s", ref_rise_s);
        repeat (200) @(negedge ref_in);
        tracing_phase = 1'b0;
        result("step_s", step_s);
    endtask

    // Icarus reset test: napec_ctrl outputs holding an x or z bit at the release of reset and at
    // each of the first clk4 cycles after it
    int unknown = 0;

    task automatic sample_unknown();
        unknown += int'($isunknown(band_t)) + int'($isunknown(trim)) + int'($isunknown(inj_en))
                   + int'($isunknown(oe)) + int'($isunknown(lock)) + int'($isunknown(prdata))
                   + int'($isunknown(pready)) + int'($isunknown(pslverr));
    endtask

    task automatic run_reset();
        sample_unknown();
        for (int i = 0; i < RESET_SAMPLES; i++) begin
            @(negedge clk4);
            sample_unknown();
        end
        check("outputs_known_after_reset", unknown == 0, $sformatf("%0d unknown outputs", unknown));
        result("unknown_outputs", unknown);
    endtask

    // case runner
    initial begin
        rst_n = 1'b0;
        presetn = 1'b0;
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "no case: give +case=NAME");
        fref_hz = argument("fref_hz", 1.0e9);
        phase_given = $test$plusargs("ring_phase=");
        tracing_lock = $test$plusargs("trace_lock");
        ring_phase = argument("ring_phase", 0.0);
        vdd_to = argument("vdd_to", 0.7);
        temp_to = argument("temp_to", 25.0);
        ramp_s = argument("ramp_s", 10.0e-6);
        step_codes = argument("step_codes", 4.0);
        step_cycles = int'(argument("step_cycles", 1000.0));
        step_lead = int'(argument("step_lead", 100.0));
        step_s = argument("step_s", 62.5e-12);
        after_mode = int'(argument("after_mode", 0.0));
        vdd_fit = lookup("vdd");
        temp_fit = lookup("temp");
        vdd_coeff = lookup("vdd_coeff");
        temp_coeff = lookup("temp_coeff");
        for (int b = 0; b < BANDS; b++) begin
            band_hz[b] = lookup("band", b, 0);
            slope_hz[b] = lookup("band", b, 1);
        end
        vdd = vdd_fit;
        temp = temp_fit;

        ref_hz = fref_hz;
        ref_next_s = 1.0e-9;
        ref_armed = 1'b1;
        wait_cycles(RESET_CYCLES);
        if (phase_given)
            core.ring.set_phase(ring_phase);
        rst_n = 1'b1;
        presetn = 1'b1;
        release_s = seconds_of($realtime);

        if (case_name == "cold")
            run_cold();
        else if (case_name == "out_of_range")
            run_out_of_range();
        else if (case_name == "ref_lost")
            run_ref_lost();
        else if (case_name == "clk4_stop")
            run_clk4_stop();
        else if (case_name == "write_timeout")
            run_write_timeout();
        else if (case_name == "warm_band")
            run_warm(1'b1);
        else if (case_name == "warm_trim")
            run_warm(1'b0);
        else if (case_name == "hold")
            run_hold();
        else if (case_name == "band_override")
            run_band_override();
        else if (case_name == "output_enable")
            run_output_enable();
        else if (case_name == "forced")
            run_forced();
        else if (case_name == "drift")
            run_drift();
        else if (case_name == "lock_lost")
            run_lock_lost();
        else if (case_name == "warm_slip")
            run_warm_slip();
        else if (case_name == "freq_step")
            run_freq_step();
        else if (case_name == "phase_step")
            run_phase_step();
        else if (case_name == "reset")
            run_reset();
        else
            $fatal(1, "unknown case %s", case_name);

        // checks that hold in every case
        check("no_slip_while_locked", slips == 0,
              $sformatf("%0d slips in %0d locked reference cycles", slips, slip_pairs));
        check("oe_on_clk4_edges", oe_off_edge == 0, $sformatf("%0d changes of oe away from a clk4 edge", oe_off_edge));
        check("register_access", apb_errors == 0, $sformatf("%0d failed transfers", apb_errors));
        check("outputs_low_without_lock", ph_rises_unlocked == 0,
              $sformatf("%0d rises of phases not forced on while the lock flag was low", ph_rises_unlocked));
        if (case_name != "output_enable")
            check("no_short_pulse", short_pulses == 0, $sformatf("%0d short pulses while locked", short_pulses));
        result("end_s", seconds_of($realtime));
        result("failed_checks", failed_checks);
        $finish;
    end

endmodule
