module napec_count #(
    parameter int COUNT_BITS      = 8,
    parameter int WINDOW_BITS     = 9,
    parameter int DIFFERENCE_BITS = 12
) (
    input  logic                              ref4,
    input  logic                              ref_reset_n,
    input  logic                              clk4,
    input  logic                              reset_n,
    input  logic                              start,
    input  logic [WINDOW_BITS-1:0]            window,
    output logic [COUNT_BITS-1:0]             advances,
    output logic                              done,
    output logic signed [DIFFERENCE_BITS-1:0] difference
);

    localparam int CLOCK_BITS = DIFFERENCE_BITS - 1;
    localparam int REF_BITS   = WINDOW_BITS + 1;

    localparam logic [CLOCK_BITS-1:0] CLOCK_TOP = '1;
    localparam logic [REF_BITS-1:0]   REF_TOP   = '1;

    // reference cycle counter
    // The Gray code is a flop of its own, so that a clk4 sample sees at most one bit in flight.
    logic [COUNT_BITS-1:0] reference;
    logic [COUNT_BITS-1:0] next_reference;
    logic [COUNT_BITS-1:0] gray;

    assign next_reference = reference + 1'b1;

    always_ff @(posedge ref4 or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            reference <= '0;
            gray      <= '0;
        end else begin
            reference <= next_reference;
            gray      <= next_reference ^ (next_reference >> 1);
        end
    end

    // into clk4
    logic [COUNT_BITS-1:0] gray_meta;
    logic [COUNT_BITS-1:0] gray_sync;
    logic [COUNT_BITS-1:0] seen;
    logic [COUNT_BITS-1:0] previous;

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [COUNT_BITS-1:0] binary(input logic [COUNT_BITS-1:0] code);
        binary[COUNT_BITS-1] = code[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ code[i];
    endfunction

    assign seen = binary(gray_sync);

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n)
            previous <= '0;
        else
            previous <= seen;
    end

    assign advances = seen - previous;

    // frequency count
    // A window opens and closes on a clk4 edge that has just seen an advance, so both ends carry
    // the same synchroniser delay and the count errs by less than one clk4 cycle.
    typedef enum logic [1:0] {
        IDLE,
        ARM,
        COUNT
    } phase_t;

    phase_t                 phase;
    logic [WINDOW_BITS-1:0] length;
    logic [CLOCK_BITS-1:0]  clocks;
    logic [REF_BITS-1:0]    refs;
    logic [REF_BITS:0]      refs_sum;
    logic [REF_BITS-1:0]    refs_next;
    logic [CLOCK_BITS-1:0]  clocks_next;

    assign refs_sum    = {1'b0, refs} + (REF_BITS + 1)'(advances);
    assign refs_next   = refs_sum[REF_BITS] ? REF_TOP : refs_sum[REF_BITS-1:0];
    assign clocks_next = clocks == CLOCK_TOP ? clocks : clocks + 1'b1;

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n) begin
            phase      <= IDLE;
            length     <= '0;
            clocks     <= '0;
            refs       <= '0;
            done       <= 1'b0;
            difference <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase  <= ARM;
                length <= window;
            end else begin
                case (phase)
                    ARM:
                        if (advances != '0) begin
                            phase  <= COUNT;
                            clocks <= '0;
                            refs   <= '0;
                        end
                    COUNT: begin
                        clocks <= clocks_next;
                        refs   <= refs_next;
                        if (refs_next >= REF_BITS'(length)) begin
                            phase      <= IDLE;
                            done       <= 1'b1;
                            difference <= $signed({1'b0, clocks_next}) - $signed(DIFFERENCE_BITS'(refs_next));
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
