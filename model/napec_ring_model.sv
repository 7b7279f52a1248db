`timescale 1ps/1fs

module napec_ring_model (
    input  logic         refp,
    input  real          vdd,
    input  real          temp,
    input  logic [6:0]   band_t,
    input  logic [9:0]   trim,
    input  logic         inj_en,
    output logic         tap0,
    output logic [223:0] segment,
    output real          phase_s,
    output real          ring_hz,
    output logic         sampled
);

    import napec_model_pkg::*;

    localparam real    PI   = 3.14159265358979323846;
    localparam longint TURN = longint'(SIXTEENTH);
    localparam longint HALF = TURN / 2;

    // fitted tables
    real band_hz [BANDS];
    real slope_hz [BANDS];
    real vdd_fit;
    real temp_fit;
    real vdd_coeff;
    real temp_coeff;
    real lock_range_hz;
    real pull_cap_s;
    real centre_s;

    // Ring phase in cycles, tap 0 rising at whole cycles, linear in time from an anchor. The rate
    // changes at tap 0 edges (the codes), at rising reference edges (the injection's pull) and where
    // a pull ends. Each change is published on segment in one word, so that the combiners never see
    // a half-written anchor.
    real    anchor_s;
    real    anchor_cycles;
    real    rate_hz;
    real    free_hz;
    longint next_crossing;
    int     jumps;
    bit     codes_changed;
    bit     ready = 1'b0;

    // The pull of a reference edge is spread over the half period while refp is high, as in the
    // behavioural oscillator, so the next edge finds it complete.
    real pull_hz;
    real pull_end_s;
    real last_reference_s;
    bit  refp_was_high;

    // phase set by the testbench, applied at the next step of the ring
    bit  phase_requested;
    real phase_request;
    real phase_request_s;

    function automatic real free_running_hz();
        int band;
        band = thermometer_band(band_t);
        return (band_hz[band] + slope_hz[band] * (real'(trim) - real'(TRIM_MID)))
               * (1.0 + vdd_coeff * (vdd - vdd_fit)) * (1.0 + temp_coeff * (temp - temp_fit));
    endfunction

    function automatic real cycles_at(real seconds);
        return anchor_cycles + rate_hz * (seconds - anchor_s);
    endfunction

    task automatic publish();
        rate_hz = free_hz - (pull_end_s > anchor_s ? pull_hz : 0.0);
        segment = {$realtobits(anchor_s), $realtobits(anchor_cycles), $realtobits(rate_hz), jumps};
    endtask

    // codes and conditions
    always @(band_t or trim or vdd or temp) begin
        codes_changed = 1'b1;
        if (ready && is_thermometer(band_t) && !$isunknown(trim))
            ring_hz = free_running_hz();
    end

    // Reference edge. The injection's correction is the exact solution of Adler's equation without
    // detuning over the reference period, tan(pi x) = tan(pi e) exp(-2 pi f_lock T), from the error
    // e against the phase at zero detuning, and no larger than pull_cap_s a period: the pulsed switch
    // corrects only while the pair switches, so its pull saturates far below Adler's quarter period.
    // A cap of zero leaves Adler's correction whole.
    task automatic reference_edge(real now);
        real since_fall;
        real period;
        real error;
        real remaining;
        real gain;
        real pull;
        real spread;

        since_fall = cycles_at(now) - 0.5;
        since_fall = since_fall - $floor(since_fall + 0.5);
        phase_s = -since_fall / rate_hz;

        if (last_reference_s < 0.0)
            period = 1.0 / free_hz;
        else
            period = now - last_reference_s;
        if (period > 2.0 / free_hz)
            period = 2.0 / free_hz;
        last_reference_s = now;

        anchor_cycles = cycles_at(now);
        anchor_s = now;
        if (inj_en === 1'b1) begin
            error = (centre_s - phase_s) / period;
            error = error - $floor(error + 0.5);
            gain = $exp(-2.0 * PI * lock_range_hz * period);
            remaining = $atan2(gain * $sin(PI * error), $cos(PI * error)) / PI;
            pull = error - remaining;
            if (pull_cap_s > 0.0 && pull > pull_cap_s / period)
                pull = pull_cap_s / period;
            else if (pull_cap_s > 0.0 && pull < -pull_cap_s / period)
                pull = -pull_cap_s / period;
            // a pull that would slow the ring below a quarter of its rate is spread for longer
            spread = 0.5 * period;
            if (pull > 0.75 * free_hz * spread)
                spread = pull / (0.75 * free_hz);
            pull_hz = pull / spread;
            pull_end_s = now + spread;
        end
        sampled = ~sampled;
    endtask

    initial begin
        for (int b = 0; b < BANDS; b++) begin
            band_hz[b]  = lookup("band", b, 0);
            slope_hz[b] = lookup("band", b, 1);
        end
        vdd_fit       = lookup("vdd");
        temp_fit      = lookup("temp");
        vdd_coeff     = lookup("vdd_coeff");
        temp_coeff    = lookup("temp_coeff");
        lock_range_hz = lookup("lock_range_hz");
        pull_cap_s    = lookup("pull_cap_s");
        centre_s      = lookup("centre_s");

        // The codes may still be unknown at time zero, so the ring starts at band 3 and mid trim
        // and takes its codes at its first tap 0 edge.
        free_hz = band_hz[3];
        ring_hz = free_hz;
        codes_changed = 1'b1;
        anchor_s = 0.0;
        anchor_cycles = 0.0;
        next_crossing = HALF;
        jumps = 0;
        pull_hz = 0.0;
        pull_end_s = -1.0;
        last_reference_s = -1.0;
        refp_was_high = 1'b0;
        phase_requested = 1'b0;
        phase_s = 0.0;
        sampled = 1'b0;
        tap0 = 1'b1;
        publish();
        ready = 1'b1;

        forever begin
            real target_s;
            bit  crossing;

            // a reference edge that came while the ring was busy is taken here
            if (refp === 1'b1 && !refp_was_high) begin
                reference_edge(seconds_of($realtime));
                publish();
            end
            refp_was_high = refp === 1'b1;

            target_s = anchor_s + (real'(next_crossing) / SIXTEENTH - anchor_cycles) / rate_hz;
            crossing = 1'b1;
            if (pull_end_s > anchor_s && pull_end_s < target_s) begin
                target_s = pull_end_s;
                crossing = 1'b0;
            end

            fork
                wait_until(target_s, $realtime);
                @(posedge refp);
            join_any
            disable fork;

            if (femtoseconds_at($realtime) >= femtoseconds(target_s)) begin
                anchor_cycles = crossing ? real'(next_crossing) / SIXTEENTH : cycles_at(target_s);
                anchor_s = target_s;
                if (crossing) begin
                    tap0 = next_crossing % TURN == 0;
                    next_crossing = next_crossing + HALF;
                    if (codes_changed) begin
                        assert (is_thermometer(band_t))
                        else $error("assertion failed: band_t %b is not a thermometer code of a band from 0 to 7",
                                    band_t);
                        assert (!$isunknown(trim))
                        else $error("assertion failed: trim %b has an unknown bit, so it lies outside 0 to 1023",
                                    trim);
                        if (is_thermometer(band_t) && !$isunknown(trim))
                            free_hz = free_running_hz();
                        ring_hz = free_hz;
                        codes_changed = 1'b0;
                    end
                end
            end

            if (refp === 1'b1 && !refp_was_high)
                reference_edge(seconds_of($realtime));
            refp_was_high = refp === 1'b1;

            // A phase set by the testbench moves the ring at once, so its taps may jump.
            if (phase_requested) begin
                real now;
                real cycles;
                now = seconds_of($realtime);
                cycles = phase_request + rate_hz * (now - phase_request_s);
                cycles = cycles + $floor(cycles_at(now) - cycles) + 1.0;
                anchor_cycles = cycles;
                anchor_s = now;
                next_crossing = (longint'($floor(cycles * SIXTEENTH)) / HALF + 1) * HALF;
                tap0 = cycles - $floor(cycles) < 0.5;
                jumps = jumps + 1;
                phase_requested = 1'b0;
            end
            publish();
        end
    end

    // ring phase in cycles (0 to 1, tap 0 rising at 0) from now on
    task automatic set_phase(real cycles);
        phase_request = cycles;
        phase_request_s = seconds_of($realtime);
        phase_requested = 1'b1;
    endtask

endmodule
