module napec_track #(
    parameter int FRACTION     = 8,
    parameter int ACQUIRE_GAIN = 80,
    parameter int TRACK_GAIN   = 5,
    parameter int BLANK_CYCLES = 50
) (
    input  logic       clk4,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       freeze,
    input  logic       load,
    input  logic       warm,
    input  logic [9:0] preset,
    input  logic       bb,
    output logic [9:0] trim,
    output logic       blanking,
    output logic       at_track_gain
);

    localparam int WIDTH      = 10 + FRACTION;
    localparam int GAIN_BITS  = $clog2(ACQUIRE_GAIN + 1);
    localparam int BLANK_BITS = $clog2(BLANK_CYCLES + 1);

    localparam logic [GAIN_BITS-1:0]  ACQUIRE = GAIN_BITS'(ACQUIRE_GAIN);
    localparam logic [GAIN_BITS-1:0]  TRACK   = GAIN_BITS'(TRACK_GAIN);
    localparam logic [BLANK_BITS-1:0] BLANK   = BLANK_BITS'(BLANK_CYCLES);

    logic [WIDTH-1:0]      position;
    logic [GAIN_BITS-1:0]  gain;
    logic [BLANK_BITS-1:0] blank;
    logic                  last;
    logic                  have_last;

    assign trim          = position[WIDTH-1:FRACTION];
    assign blanking      = blank != '0;
    assign at_track_gain = gain == TRACK;

    // blanking after injection is enabled
    always_ff @(posedge clk4 or negedge rst_n) begin
        if (!rst_n)
            blank <= BLANK;
        else if (!enable)
            blank <= BLANK;
        else if (blank != '0)
            blank <= blank - 1'b1;
    end

    logic decide;
    logic reversal;
    assign decide   = enable && !freeze && blank == '0;
    assign reversal = have_last && bb != last;

    // gain halving at each reversal
    logic [GAIN_BITS-1:0] halved;
    assign halved = (gain >> 1) > TRACK ? gain >> 1 : TRACK;

    always_ff @(posedge clk4 or negedge rst_n) begin
        if (!rst_n) begin
            gain      <= ACQUIRE;
            last      <= 1'b0;
            have_last <= 1'b0;
        end else if (load || !enable) begin
            gain      <= warm ? TRACK : ACQUIRE;
            have_last <= 1'b0;
        end else if (decide) begin
            last      <= bb;
            have_last <= 1'b1;
            if (reversal)
                gain <= halved;
        end
    end

    // saturating accumulator
    logic [WIDTH:0] raised;
    logic [WIDTH:0] lowered;
    assign raised  = {1'b0, position} + (WIDTH + 1)'(gain);
    assign lowered = {1'b0, position} - (WIDTH + 1)'(gain);

    // A preset lands mid-step so that dither about it leaves the code alone.
    always_ff @(posedge clk4 or negedge rst_n) begin
        if (!rst_n)
            position <= '0;
        else if (load)
            position <= {preset, 1'b1, {(FRACTION - 1){1'b0}}};
        else if (decide)
            if (bb)
                position <= raised[WIDTH] ? '1 : raised[WIDTH-1:0];
            else
                position <= lowered[WIDTH] ? '0 : lowered[WIDTH-1:0];
    end

endmodule
