// Lock and loss-of-lock detection from the integral path, the decisions, code limits and frequency count.
module lock_detect #(
    parameter int PART = 16,                    // cycles in which both decision signs must appear
    parameter int COUNT_SPAN = 1,               // counts either side of target
    parameter int SLIP_SPAN = 2                 // running count error either side
) (
    input  logic               clk,
    input  logic               rst,
    input  logic               enable,          // filter running in the tracking gear
    input  logic [1:0]         window,          // PART << window cycles
    input  logic [2:0]         integral_span,   // fine LSBs either side of the window mean
    input  logic [9:0]         integral,
    input  logic               up,
    input  logic               at_limit,
    input  logic               count_valid,
    input  logic signed [10:0] count_error,
    output logic               locked,
    output logic               lost
);

    localparam int PART_BITS = $clog2(PART);
    localparam logic signed [10:0] COUNT_LIMIT = 11'(COUNT_SPAN);
    localparam logic signed [12:0] SLIP_LIMIT  = 13'(SLIP_SPAN);

    // WINDOW LENGTH
    logic [2:0] shift;
    logic [7:0] window_cycles;
    logic [7:0] last_cycle;

    assign shift         = 3'(PART_BITS) + {1'b0, window};
    assign window_cycles = 8'(PART) << window;
    assign last_cycle    = window_cycles - 8'd1;

    logic restart;
    assign restart = rst || !enable || lost;

    // WINDOW STATISTICS
    // Each sample is included on its own edge, so the test at the last cycle
    // covers the whole window.
    logic [7:0]  cycle;
    logic        first;
    logic        part_end;
    logic        window_end;
    logic        seen_up;
    logic        seen_down;
    logic        parts_ok;
    logic        limit_seen;
    logic [9:0]  highest;
    logic [9:0]  lowest;
    logic [16:0] sum;

    logic        part_good;
    logic        parts_ok_now;
    logic        limit_seen_now;
    logic [9:0]  highest_now;
    logic [9:0]  lowest_now;
    logic [16:0] sum_now;

    assign first      = cycle == 8'd0;
    assign part_end   = cycle[PART_BITS-1:0] == PART_BITS'(PART - 1);
    assign window_end = cycle == last_cycle;

    assign part_good      = (seen_up || up) && (seen_down || !up);
    assign parts_ok_now   = (first || parts_ok) && (!part_end || part_good);
    assign limit_seen_now = (!first && limit_seen) || at_limit;
    assign highest_now    = (first || integral > highest) ? integral : highest;
    assign lowest_now     = (first || integral < lowest) ? integral : lowest;
    assign sum_now        = (first ? 17'd0 : sum) + 17'(integral);

    // Within the span of the mean: W*highest <= sum + W*span and
    // sum <= W*lowest + W*span, with W = window_cycles.
    logic [17:0] scaled_highest;
    logic [17:0] scaled_lowest;
    logic [17:0] scaled_span;
    logic        within_span;
    logic        window_good;

    assign scaled_highest = 18'(highest_now) << shift;
    assign scaled_lowest  = 18'(lowest_now) << shift;
    assign scaled_span    = 18'(integral_span) << shift;
    assign within_span    = scaled_highest <= 18'(sum_now) + scaled_span
                         && 18'(sum_now) <= scaled_lowest + scaled_span;
    assign window_good    = within_span && parts_ok_now && !limit_seen_now;

    logic steady;                               // the last whole window passed

    always_ff @(posedge clk) begin
        if (restart) begin
            cycle      <= '0;
            seen_up    <= 1'b0;
            seen_down  <= 1'b0;
            parts_ok   <= 1'b0;
            limit_seen <= 1'b0;
            highest    <= '0;
            lowest     <= '0;
            sum        <= '0;
            steady     <= 1'b0;
        end else begin
            cycle      <= window_end ? 8'd0 : cycle + 8'd1;
            seen_up    <= !part_end && (seen_up || up);
            seen_down  <= !part_end && (seen_down || !up);
            parts_ok   <= parts_ok_now;
            limit_seen <= limit_seen_now;
            highest    <= highest_now;
            lowest     <= lowest_now;
            sum        <= sum_now;
            if (window_end)
                steady <= window_good;
        end
    end

    // FREQUENCY COUNT
    logic               count_ok;
    logic signed [12:0] slip_sum;               // count error summed since lock
    logic signed [12:0] slip_next;
    logic               slipped;

    assign slip_next = slip_sum + 13'(count_error);
    assign slipped   = locked && count_valid && (slip_next > SLIP_LIMIT || slip_next < -SLIP_LIMIT);

    always_ff @(posedge clk) begin
        if (restart)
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

    // CODE LIMIT
    logic [7:0] limit_cycles;
    logic       limit_held;

    assign limit_held = at_limit && limit_cycles == last_cycle;

    always_ff @(posedge clk) begin
        if (rst || !enable || !at_limit)
            limit_cycles <= '0;
        else if (limit_cycles != 8'hff)
            limit_cycles <= limit_cycles + 8'd1;
    end

    // LOCK FLAG
    // A loss restarts the window and waits for a fresh count, so the flag
    // cannot toggle on every window while the loop is still slipping.
    assign lost = locked && (limit_held || slipped);

    always_ff @(posedge clk) begin
        if (rst || !enable)
            locked <= 1'b0;
        else if (locked)
            locked <= !lost;
        else
            locked <= steady && count_ok && !at_limit;
    end

endmodule
