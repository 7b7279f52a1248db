module napec_regs #(
    parameter int TIMEOUT_CYCLES  = 64,
    parameter int WATCHDOG_CYCLES = 64
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    // the bits outside the register map are not read
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        clk4,
    input  logic        reset_n,
    output logic [1:0]  mode,
    output logic [3:0]  output_enable,
    output logic [3:0]  output_force,
    output logic [2:0]  band_preset,
    output logic [9:0]  trim_preset,
    output logic        restart,
    input  logic        lock,
    input  logic        ref_lost,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [9:0]  trim_in_use,
    input  logic [2:0]  band_in_use,

    input  logic        ref4,
    input  logic        ref_reset_n
);

    localparam int TIMER_BITS = $clog2(TIMEOUT_CYCLES + 1);
    localparam int QUIET_BITS = $clog2(WATCHDOG_CYCLES + 1);

    localparam logic [TIMER_BITS-1:0] TIMER_LAST = TIMER_BITS'(TIMEOUT_CYCLES - 1);
    localparam logic [QUIET_BITS-1:0] QUIET_LAST = QUIET_BITS'(WATCHDOG_CYCLES - 1);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] BAND   = 3'd1;
    localparam logic [2:0] TRIM   = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] CODES  = 3'd4;

    localparam logic [1:0] MODE_RESET   = 2'd0;
    localparam logic [3:0] ENABLE_RESET = 4'hF;
    localparam logic [3:0] FORCE_RESET  = 4'h0;
    localparam logic [2:0] BAND_RESET   = 3'd3;
    localparam logic [9:0] TRIM_RESET   = 10'd512;

    // address decode
    logic [2:0] index;
    logic       mapped;
    logic       access;
    logic       handshake;

    assign index     = paddr[4:2];
    assign mapped    = paddr[1:0] == 2'b00 && index <= CODES;
    assign access    = psel && penable;
    assign handshake = access && pwrite && mapped && index <= TRIM;

    // registers in pclk
    logic [1:0] ctrl_mode;
    logic [3:0] ctrl_enable;
    logic [3:0] ctrl_force;
    logic       restart_pending;
    logic [2:0] band_value;
    logic [9:0] trim_value;
    logic       timeout;

    // handshake into clk4
    logic                  request;
    logic                  ack_meta;
    logic                  ack_sync;
    logic                  waiting;
    logic                  finished;
    logic                  failed;
    logic [TIMER_BITS-1:0] timer;
    logic                  acknowledge;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= acknowledge;
            ack_sync <= ack_meta;
        end
    end

    // A write that finds an earlier one still unacknowledged (after a time-out) sends no toggle of its
    // own, because a second toggle would cancel the first; the pending one carries the new values.
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ctrl_mode       <= MODE_RESET;
            ctrl_enable     <= ENABLE_RESET;
            ctrl_force      <= FORCE_RESET;
            restart_pending <= 1'b0;
            band_value      <= BAND_RESET;
            trim_value      <= TRIM_RESET;
            timeout         <= 1'b0;
            request         <= 1'b0;
            waiting         <= 1'b0;
            finished        <= 1'b0;
            failed          <= 1'b0;
            timer           <= '0;
        end else begin
            if (restart_pending && !waiting && ack_sync == request)
                restart_pending <= 1'b0;

            if (handshake && !waiting && !finished) begin
                case (index)
                    CTRL: begin
                        ctrl_mode   <= pwdata[1:0];
                        ctrl_enable <= pwdata[7:4];
                        ctrl_force  <= pwdata[11:8];
                        if (pwdata[16])
                            restart_pending <= 1'b1;
                    end
                    BAND:    band_value <= pwdata[2:0];
                    default: trim_value <= pwdata[9:0];
                endcase
                if (ack_sync == request)
                    request <= !request;
                waiting <= 1'b1;
                timer   <= TIMER_BITS'(1);
            end else if (waiting) begin
                timer <= timer + 1'b1;
                if (ack_sync == request) begin
                    waiting  <= 1'b0;
                    finished <= 1'b1;
                    failed   <= 1'b0;
                end else if (timer == TIMER_LAST) begin
                    waiting  <= 1'b0;
                    finished <= 1'b1;
                    failed   <= 1'b1;
                    timeout  <= 1'b1;
                end
            end else if (finished && access) begin
                finished <= 1'b0;
            end

            if (access && pwrite && mapped && index == STATUS && pwdata[4])
                timeout <= 1'b0;
        end
    end

    // control fields in clk4
    // The fields are taken from the pclk flops, which hold still from before the toggle until its
    // acknowledge. They are also taken once the synchroniser has filled after a clk4 reset, so that
    // rst_n alone does not leave the clk4 side on reset values that the registers no longer read.
    // A write in flight at that take toggles again later and is taken then.
    logic       request_meta;
    logic       request_sync;
    logic [1:0] primed;
    logic       take;

    assign take = primed == 2'd2 || (primed == 2'd3 && request_sync != acknowledge);

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n) begin
            request_meta  <= 1'b0;
            request_sync  <= 1'b0;
            primed        <= '0;
            acknowledge   <= 1'b0;
            mode          <= MODE_RESET;
            output_enable <= ENABLE_RESET;
            output_force  <= FORCE_RESET;
            band_preset   <= BAND_RESET;
            trim_preset   <= TRIM_RESET;
            restart       <= 1'b0;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            if (primed != 2'd3)
                primed <= primed + 1'b1;
            restart <= 1'b0;
            if (take) begin
                acknowledge   <= request_sync;
                mode          <= ctrl_mode;
                output_enable <= ctrl_enable;
                output_force  <= ctrl_force;
                band_preset   <= band_value;
                trim_preset   <= trim_value;
                restart       <= restart_pending && primed == 2'd3;
            end
        end
    end

    // status snapshot into pclk
    // clk4 takes a new snapshot only once pclk has acknowledged the last, so the holding flops are
    // still while pclk copies them.
    logic [19:0] snapshot;
    logic        snapshot_toggle;
    logic        seen_meta;
    logic        seen_sync;

    logic        snapshot_meta;
    logic        snapshot_sync;
    logic        snapshot_seen;
    logic [19:0] status_value;

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n) begin
            snapshot        <= '0;
            snapshot_toggle <= 1'b0;
            seen_meta       <= 1'b0;
            seen_sync       <= 1'b0;
        end else begin
            seen_meta <= snapshot_seen;
            seen_sync <= seen_meta;
            if (seen_sync == snapshot_toggle) begin
                snapshot        <= {band_in_use, trim_in_use, state, cal_fail, ref_lost, lock};
                snapshot_toggle <= !snapshot_toggle;
            end
        end
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            snapshot_meta <= 1'b0;
            snapshot_sync <= 1'b0;
            snapshot_seen <= 1'b0;
            status_value  <= '0;
        end else begin
            snapshot_meta <= snapshot_toggle;
            snapshot_sync <= snapshot_meta;
            if (snapshot_sync != snapshot_seen) begin
                snapshot_seen <= snapshot_sync;
                status_value  <= snapshot;
            end
        end
    end

    // clk4 watchdog in ref4
    // The heartbeat changes every eighth clk4 cycle. A toggle on every cycle would alias to a
    // constant in ref4 whenever clk4 runs at twice ref4, as it can during band search.
    logic [2:0]            beat;
    logic                  heartbeat_meta;
    logic                  heartbeat_sync;
    logic                  heartbeat_seen;
    logic [QUIET_BITS-1:0] quiet;
    logic                  ring_fail_ref;
    logic                  ring_fail_meta;
    logic                  ring_fail;
    logic                  heartbeat;

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n) begin
            beat      <= '0;
            heartbeat <= 1'b0;
        end else begin
            beat <= beat + 1'b1;
            if (beat == 3'd7)
                heartbeat <= !heartbeat;
        end
    end

    always_ff @(posedge ref4 or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            heartbeat_meta <= 1'b0;
            heartbeat_sync <= 1'b0;
            heartbeat_seen <= 1'b0;
            quiet          <= '0;
            ring_fail_ref  <= 1'b0;
        end else begin
            heartbeat_meta <= heartbeat;
            heartbeat_sync <= heartbeat_meta;
            heartbeat_seen <= heartbeat_sync;
            if (heartbeat_sync != heartbeat_seen) begin
                quiet         <= '0;
                ring_fail_ref <= 1'b0;
            end else if (quiet == QUIET_LAST) begin
                ring_fail_ref <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ring_fail_meta <= 1'b0;
            ring_fail      <= 1'b0;
        end else begin
            ring_fail_meta <= ring_fail_ref;
            ring_fail      <= ring_fail_meta;
        end
    end

    // read and response
    logic [2:0] status_flags;
    logic [3:0] status_state;
    logic [9:0] status_trim;
    logic [2:0] status_band;

    assign {status_band, status_trim, status_state, status_flags} = status_value;

    always_comb begin
        prdata = '0;
        if (access && !pwrite)
            case (index)
                CTRL:   prdata = {20'b0, ctrl_force, ctrl_enable, 2'b0, ctrl_mode};
                BAND:   prdata = {29'b0, band_value};
                TRIM:   prdata = {22'b0, trim_value};
                STATUS: prdata = {20'b0, status_state, 3'b0, timeout, ring_fail, status_flags};
                CODES:  prdata = {13'b0, status_band, 6'b0, status_trim};
                default: ;
            endcase
    end

    assign pready  = !handshake || finished;
    assign pslverr = access && (!mapped || (handshake && finished && failed));

endmodule
