// Binary search of the band, then of the coarse code, on frequency counts.
module freq_search (
    input  logic               clk,
    input  logic               rst,
    input  logic               start,           // begins the band search on this edge
    input  logic               abort,
    input  logic               count_valid,
    input  logic signed [10:0] count_error,     // count - target
    output logic               count_start,
    output logic [2:0]         band_next,       // codes after this edge, for the filter to load
    output logic [3:0]         coarse_next,
    output logic               searching_coarse,
    output logic               done,            // one cycle, after the coarse search
    output logic               band_pinned,     // every band trial fell on one side of the target
    output logic               coarse_pinned
);

    localparam logic [3:0] COARSE_MIDDLE = 4'd8;
    localparam logic [2:0] BAND_MIDDLE   = 3'd4;

    typedef enum logic [1:0] {IDLE, BAND, COARSE} stage_t;

    // STATE
    stage_t             stage, stage_next;
    logic [1:0]         bit_index, bit_index_next;
    logic [3:0]         trial, trial_next;          // code under test
    logic [3:0]         lower, lower_next;          // highest code found at or below target
    logic               lower_known, lower_known_next;
    logic               upper_known, upper_known_next;
    logic signed [10:0] lower_error, lower_error_next;
    logic signed [10:0] upper_error, upper_error_next;
    logic [1:0]         settle, settle_next;
    logic               waiting, waiting_next;
    logic               bottom, bottom_next;        // extra step at code 0
    logic [2:0]         band;
    logic [3:0]         coarse;
    logic               band_pinned_next;
    logic               coarse_pinned_next;

    // DECISION
    // A trial at or below target raises the lower bound. At the last bit the
    // two neighbours are the lower bound and the code above it, and the one
    // whose count is closer to target is kept (the lower one on a tie). Code 0
    // is never a trial, so when every trial was above target one more step
    // measures it.
    logic               keep;
    logic [3:0]         lower_after;
    logic               lower_known_after;
    logic               upper_known_after;
    logic signed [10:0] lower_error_after;
    logic signed [10:0] upper_error_after;
    logic               pinned;
    logic [3:0]         chosen;

    assign keep              = count_error <= 11'sd0;
    assign lower_after       = keep ? trial : lower;
    assign lower_known_after = lower_known || keep;
    assign upper_known_after = upper_known || !keep;
    assign lower_error_after = keep ? count_error : lower_error;
    assign upper_error_after = keep ? upper_error : count_error;
    assign pinned            = !lower_known_after || !upper_known_after;
    assign chosen            = (!pinned && upper_error_after < -lower_error_after) ? lower_after + 4'd1 : lower_after;

    logic [3:0] next_bit_weight;
    assign next_bit_weight = 4'd1 << (bit_index - 2'd1);

    always_comb begin
        stage_next         = stage;
        bit_index_next     = bit_index;
        trial_next         = trial;
        lower_next         = lower;
        lower_known_next   = lower_known;
        upper_known_next   = upper_known;
        lower_error_next   = lower_error;
        upper_error_next   = upper_error;
        settle_next        = settle;
        waiting_next       = waiting;
        bottom_next        = bottom;
        band_next          = band;
        coarse_next        = coarse;
        band_pinned_next   = band_pinned;
        coarse_pinned_next = coarse_pinned;
        done               = 1'b0;

        if (!waiting && stage != IDLE) begin
            settle_next  = settle + 2'd1;
            waiting_next = settle == 2'd2;
        end

        if (start) begin
            stage_next         = BAND;
            bit_index_next     = 2'd2;
            trial_next         = {1'b0, BAND_MIDDLE};
            lower_next         = '0;
            lower_known_next   = 1'b0;
            upper_known_next   = 1'b0;
            settle_next        = '0;
            waiting_next       = 1'b0;
            bottom_next        = 1'b0;
            band_next          = BAND_MIDDLE;
            coarse_next        = COARSE_MIDDLE;
            band_pinned_next   = 1'b0;
            coarse_pinned_next = 1'b0;
        end else if (abort) begin
            stage_next   = IDLE;
            waiting_next = 1'b0;
        end else if (waiting && count_valid) begin
            settle_next  = '0;
            waiting_next = 1'b0;
            if (bit_index != 2'd0) begin
                bit_index_next   = bit_index - 2'd1;
                trial_next       = lower_after | next_bit_weight;
                lower_next       = lower_after;
                lower_known_next = lower_known_after;
                upper_known_next = upper_known_after;
                lower_error_next = lower_error_after;
                upper_error_next = upper_error_after;
                if (stage == BAND)
                    band_next = trial_next[2:0];
                else
                    coarse_next = trial_next;
            end else if (!lower_known_after && !bottom) begin
                bottom_next      = 1'b1;
                trial_next       = '0;
                upper_known_next = upper_known_after;
                upper_error_next = upper_error_after;
                if (stage == BAND)
                    band_next = '0;
                else
                    coarse_next = '0;
            end else if (stage == BAND) begin
                bottom_next        = 1'b0;
                band_next          = chosen[2:0];
                band_pinned_next   = pinned;
                stage_next         = COARSE;
                bit_index_next     = 2'd3;
                trial_next         = COARSE_MIDDLE;
                coarse_next        = COARSE_MIDDLE;
                lower_next         = '0;
                lower_known_next   = 1'b0;
                upper_known_next   = 1'b0;
            end else begin
                bottom_next        = 1'b0;
                coarse_next        = chosen;
                coarse_pinned_next = pinned;
                stage_next         = IDLE;
                done               = 1'b1;
            end
        end
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            stage         <= IDLE;
            bit_index     <= '0;
            trial         <= '0;
            lower         <= '0;
            lower_known   <= 1'b0;
            upper_known   <= 1'b0;
            lower_error   <= '0;
            upper_error   <= '0;
            settle        <= '0;
            waiting       <= 1'b0;
            bottom        <= 1'b0;
            band          <= BAND_MIDDLE;
            coarse        <= COARSE_MIDDLE;
            band_pinned   <= 1'b0;
            coarse_pinned <= 1'b0;
        end else begin
            stage         <= stage_next;
            bit_index     <= bit_index_next;
            trial         <= trial_next;
            lower         <= lower_next;
            lower_known   <= lower_known_next;
            upper_known   <= upper_known_next;
            lower_error   <= lower_error_next;
            upper_error   <= upper_error_next;
            settle        <= settle_next;
            waiting       <= waiting_next;
            bottom        <= bottom_next;
            band          <= band_next;
            coarse        <= coarse_next;
            band_pinned   <= band_pinned_next;
            coarse_pinned <= coarse_pinned_next;
        end
    end

    // The counter opens its window on the edge after settle reaches 2, three
    // edges after the code change, so a step takes 68 cycles.
    assign count_start      = stage != IDLE && !waiting && settle == 2'd2;
    assign searching_coarse = stage == COARSE;

endmodule
