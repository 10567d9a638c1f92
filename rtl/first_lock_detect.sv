// Lock detector of the first closed loop, kept for loop_core until the loop decks move to nenfold_logic.
module first_lock_detect #(
    parameter int WINDOW = 64,                  // reference cycles
    parameter int INTEGRAL_SPAN = 4,            // fine LSBs either side
    parameter int COUNT_SPAN = 1,               // counts either side of target
    parameter int SLIP_SPAN = 2                 // running count error either side
) (
    input  logic               clk,
    input  logic               rst,
    input  logic [9:0]         integral,
    input  logic               at_limit,
    input  logic               count_valid,
    input  logic signed [10:0] count_error,
    output logic               locked
);

    localparam logic [6:0]         WINDOW_CYCLES  = 7'(WINDOW);
    localparam logic [9:0]         INTEGRAL_LIMIT = 10'(INTEGRAL_SPAN);
    localparam logic signed [10:0] COUNT_LIMIT    = 11'(COUNT_SPAN);
    localparam logic signed [12:0] SLIP_LIMIT     = 13'(SLIP_SPAN);

    logic lost;

    // STEADY INTEGRAL
    logic [9:0] anchor;
    logic [9:0] distance;
    logic [6:0] steady_cycles;
    logic       steady;

    assign distance = (integral >= anchor) ? integral - anchor : anchor - integral;
    assign steady   = steady_cycles >= WINDOW_CYCLES;

    always_ff @(posedge clk) begin
        if (rst || lost || at_limit || distance > INTEGRAL_LIMIT) begin
            anchor        <= integral;
            steady_cycles <= '0;
        end else if (!steady) begin
            steady_cycles <= steady_cycles + 7'd1;
        end
    end

    // CODE LIMIT
    logic [6:0] limit_cycles;
    logic       limit_held;

    assign limit_held = limit_cycles >= WINDOW_CYCLES;

    always_ff @(posedge clk) begin
        if (rst || !at_limit)
            limit_cycles <= '0;
        else if (!limit_held)
            limit_cycles <= limit_cycles + 7'd1;
    end

    // FREQUENCY COUNT
    logic               count_ok;
    logic signed [12:0] slip_sum;               // count error summed since lock
    logic signed [12:0] slip_next;
    logic               slipped;

    assign slip_next = slip_sum + 13'(count_error);
    assign slipped   = locked && count_valid && (slip_next > SLIP_LIMIT || slip_next < -SLIP_LIMIT);

    always_ff @(posedge clk) begin
        if (rst || lost)
            count_ok <= 1'b0;
        else if (count_valid)
            count_ok <= count_error <= COUNT_LIMIT && count_error >= -COUNT_LIMIT;
    end

    always_ff @(posedge clk) begin
        if (rst || !locked)
            slip_sum <= '0;
        else if (count_valid)
            slip_sum <= slip_next;
    end

    // LOCK FLAG
    // A loss restarts the steady window and waits for a fresh count, so the
    // flag cannot toggle on every window while the loop is still slipping.
    assign lost = locked && (limit_held || slipped);

    always_ff @(posedge clk) begin
        if (rst)
            locked <= 1'b0;
        else if (locked)
            locked <= !lost;
        else
            locked <= steady && !at_limit && count_ok;
    end

endmodule
