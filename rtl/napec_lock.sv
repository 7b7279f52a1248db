module napec_lock #(
    parameter int COUNT_BITS      = 8,
    parameter int WINDOW          = 256,
    parameter int BALANCE         = 64,
    parameter int RAIL            = 4,
    parameter int LOSS_CYCLES     = 32,
    parameter int RETURN_ADVANCES = 16
) (
    input  logic                  clk4,
    input  logic                  reset_n,
    input  logic                  enable,
    input  logic                  hold,
    input  logic                  bb,
    input  logic [9:0]            trim,
    input  logic [COUNT_BITS-1:0] advances,
    output logic                  present,
    output logic                  lock,
    output logic                  window_end,
    output logic                  window_pass,
    output logic                  slip
);

    localparam int BITS        = $clog2(WINDOW) + 3;
    localparam int GAP_BITS    = $clog2(LOSS_CYCLES + 1);
    localparam int RETURN_BITS = $clog2(RETURN_ADVANCES + 1);

    localparam logic [GAP_BITS-1:0]    GAP_LIMIT    = GAP_BITS'(LOSS_CYCLES);
    localparam logic [RETURN_BITS-1:0] RETURN_LIMIT = RETURN_BITS'(RETURN_ADVANCES);
    localparam logic [9:0]             LOW_RAIL     = 10'(RAIL);
    localparam logic [9:0]             HIGH_RAIL    = 10'(1023 - RAIL);
    localparam logic signed [BITS:0]   LIMIT        = (BITS + 1)'(BALANCE);

    logic advanced;
    assign advanced = advances != '0;

    // loss of reference, by clk4 cycles without an advance
    logic [GAP_BITS-1:0]    gap;
    logic [RETURN_BITS-1:0] returned;

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n) begin
            gap      <= '0;
            returned <= '0;
            present  <= 1'b1;
        end else begin
            if (advanced)
                gap <= '0;
            else if (gap != GAP_LIMIT)
                gap <= gap + 1'b1;

            if (present) begin
                returned <= '0;
                if (!advanced && gap == GAP_LIMIT - 1'b1)
                    present <= 1'b0;
            end else if (advanced) begin
                returned <= returned + 1'b1;
                if (returned == RETURN_LIMIT - 1'b1)
                    present <= 1'b1;
            end else if (gap == GAP_LIMIT - 1'b1) begin
                returned <= '0;
            end
        end
    end

    // lock window
    logic             armed;
    logic [BITS-1:0]  clocks;
    logic [BITS-1:0]  refs;
    logic [BITS-1:0]  ups;
    logic             railed;
    logic [BITS-1:0]  clocks_next;
    logic [BITS-1:0]  refs_next;
    logic [BITS-1:0]  ups_next;
    logic             railed_next;
    logic signed [BITS:0] running;
    logic signed [BITS:0] imbalance;
    logic             slipped;
    logic             closing;
    logic             balanced;

    assign clocks_next = clocks + 1'b1;
    assign refs_next   = refs + BITS'(advances);
    assign ups_next    = ups + BITS'(bb);
    assign railed_next = railed || trim < LOW_RAIL || trim > HIGH_RAIL;
    assign running     = $signed({1'b0, clocks_next}) - $signed({1'b0, refs_next});
    assign imbalance   = $signed({ups_next, 1'b0}) - $signed({1'b0, clocks_next});
    assign slipped     = running > 1 || running < -1;
    assign closing     = refs_next >= BITS'(WINDOW);
    assign balanced    = imbalance <= LIMIT && imbalance >= -LIMIT;

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n) begin
            armed       <= 1'b0;
            clocks      <= '0;
            refs        <= '0;
            ups         <= '0;
            railed      <= 1'b0;
            lock        <= 1'b0;
            window_end  <= 1'b0;
            window_pass <= 1'b0;
            slip        <= 1'b0;
        end else begin
            window_end  <= 1'b0;
            window_pass <= 1'b0;
            slip        <= 1'b0;
            if (!enable || !present) begin
                armed <= 1'b0;
                lock  <= 1'b0;
            end else if (!armed) begin
                if (advanced) begin
                    armed  <= 1'b1;
                    clocks <= '0;
                    refs   <= '0;
                    ups    <= '0;
                    railed <= 1'b0;
                end
            end else if (slipped) begin
                // a slip closes the window at once; the next one opens on an advance
                armed      <= 1'b0;
                lock       <= 1'b0;
                window_end <= 1'b1;
                slip       <= 1'b1;
            end else if (closing) begin
                // the advance that closes a window opens the next one
                clocks      <= '0;
                refs        <= '0;
                ups         <= '0;
                railed      <= 1'b0;
                lock        <= hold || (balanced && !railed_next);
                window_end  <= 1'b1;
                window_pass <= hold || (balanced && !railed_next);
            end else begin
                clocks <= clocks_next;
                refs   <= refs_next;
                ups    <= ups_next;
                railed <= railed_next;
            end
        end
    end

endmodule
