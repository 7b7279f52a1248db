`timescale 1ps/1fs

module napec_combiner_model (
    input  logic [223:0] segment,
    input  logic [3:0]   oe,
    output logic [3:0]   ph
);

    import napec_model_pkg::*;

    localparam int DEPTH = 8;

    real delay_s;

    initial begin
        ph = 4'b0;
        delay_s = lookup("phase_delay_s");
    end

    // The ring's phase is linear in time from the anchor of its latest segment. The segment is read
    // where it is used, because a process woken by it may run before any other that copies it.
    function automatic real crossing_time(longint index);
        real anchor_s;
        real anchor_cycles;
        real rate_hz;
        anchor_s = $bitstoreal(segment[223:160]);
        anchor_cycles = $bitstoreal(segment[159:96]);
        rate_hz = $bitstoreal(segment[95:32]);
        return anchor_s + (real'(index) / SIXTEENTH - anchor_cycles) / rate_hz;
    endfunction

    function automatic longint next_index(real seconds);
        real anchor_s;
        real anchor_cycles;
        real rate_hz;
        anchor_s = $bitstoreal(segment[223:160]);
        anchor_cycles = $bitstoreal(segment[159:96]);
        rate_hz = $bitstoreal(segment[95:32]);
        return longint'($floor((anchor_cycles + rate_hz * (seconds - anchor_s)) * SIXTEENTH)) + 1;
    endfunction

    // Every sixteenth of a ring cycle a tap rises: at crossing c combiner c mod 4 rises and combiner
    // (c+2) mod 4 falls, so each is high for two crossings. A driver's latch is transparent while its
    // combiner is low, so it takes its enable as the combiner rises. While every phase and enable is
    // low nothing can change, and the crossings are skipped until an enable changes.
    logic [3:0] level = 4'b0;
    logic [3:0] changed = 4'b0;
    logic [3:0] rose = 4'b0;
    int         all_on = 0;

    initial begin
        longint      next;
        logic [31:0] seen_jumps;
        @(segment);
        next = next_index(seconds_of($realtime));
        seen_jumps = segment[31:0];
        forever begin
            real at_s;
            if (level == 4'b0 && oe == 4'b0) begin
                changed = 4'b0;
                rose = 4'b0;
                all_on = 0;
                @(oe);
                next = next_index(seconds_of($realtime));
                seen_jumps = segment[31:0];
                continue;
            end
            if (segment[31:0] != seen_jumps) begin
                next = next_index(seconds_of($realtime));
                seen_jumps = segment[31:0];
            end

            // a new segment before the crossing moves it
            at_s = crossing_time(next);
            fork
                wait_until(at_s, $realtime);
                @(segment);
            join_any
            disable fork;
            if (femtoseconds_at($realtime) < femtoseconds(at_s))
                continue;

            take_crossing(next, at_s);
            next = next + 1;
        end
    end

    task automatic take_crossing(longint index, real at_s);
        logic [3:0] up;
        logic [3:0] down;
        logic [3:0] updated;
        up = 4'b0001 << (index % 4);
        down = 4'b0001 << ((index + 2) % 4);
        updated = (level & ~down & ~up) | (up & oe);

        // A phase that changes at two crossings in a row has a pulse of a quarter of its period.
        // With all four running, each crossing raises the phase after the one raised before it.
        assert (((updated ^ level) & changed) == 4'b0)
        else $error("assertion failed: phase %b pulse shorter than 40%% of its period", (updated ^ level) & changed);
        if ((updated & up) != 4'b0)
            all_on = all_on < 8 ? all_on + 1 : all_on;
        else
            all_on = 0;
        if (all_on >= 8)
            assert ((updated & ~level) == {rose[2:0], rose[3]})
            else $error("assertion failed: phase %b rose after %b, not 90 degrees on", updated & ~level, rose);
        changed = updated ^ level;
        rose = updated & ~level;
        if (updated != level)
            push(updated, at_s + delay_s);
        level = updated;
    endtask

    // drivers, a transport delay to the lane load with the edges in order
    real        due_s [DEPTH];
    logic [3:0] queued [DEPTH];
    int         written = 0;
    int         read = 0;
    event       pushed;

    task automatic push(logic [3:0] value, real at_s);
        assert (written - read < DEPTH)
        else $error("assertion failed: more than %0d output edges within the driver delay", DEPTH);
        due_s[written % DEPTH] = at_s;
        queued[written % DEPTH] = value;
        written = written + 1;
        -> pushed;
    endtask

    always begin
        if (read == written)
            @(pushed);
        wait_until(due_s[read % DEPTH], $realtime);
        ph = queued[read % DEPTH];
        read = read + 1;
    end

endmodule
