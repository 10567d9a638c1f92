// PI filter of the first closed loop, kept for loop_core until the loop decks move to nenfold_logic.
module first_pi_filter #(
    parameter int FRAC = 8                      // fractional bits of the integral path
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       up,                      // retimed decision, high when fb was late
    input  logic [3:0] kp,                      // proportional gain in fine LSBs
    input  logic [3:0] ki_shift,                // integral step of 2^-ki_shift fine LSB
    input  logic [2:0] band_preset,
    input  logic [3:0] coarse_preset,
    input  logic [5:0] fine_preset,
    output logic [2:0] band,
    output logic [3:0] coarse,
    output logic [5:0] fine,
    output logic [9:0] integral,                // coarse * 32 + integral fine
    output logic       at_limit
);

    localparam int WIDTH = FRAC + 8;
    localparam logic signed [WIDTH-1:0] ONE = WIDTH'(1) <<< FRAC;
    localparam logic signed [WIDTH-1:0] HALF_RANGE = WIDTH'(32) <<< FRAC;
    localparam logic signed [WIDTH-1:0] FULL_RANGE = WIDTH'(64) <<< FRAC;

    // GEAR REGISTERS
    logic [3:0] kp_q;
    logic [3:0] ki_shift_q;

    // Loaded in reset as well, so the first update already uses the gear.
    always_ff @(posedge clk) begin
        kp_q       <= kp;
        ki_shift_q <= (ki_shift > 4'(FRAC)) ? 4'(FRAC) : ki_shift;
    end

    // INTEGRAL PATH
    logic signed [WIDTH-1:0] accumulator;       // integral fine code, FRAC fractional bits
    logic signed [WIDTH-1:0] step;
    logic signed [WIDTH-1:0] sum;
    logic signed [WIDTH-1:0] carry_low;
    logic signed [WIDTH-1:0] carry_high;
    logic signed [WIDTH-1:0] accumulator_next;
    logic [3:0]              coarse_next;

    // Carry kp LSBs inside either end of the fine range, so the proportional
    // kick is never clipped while the coarse code can still move.
    assign step       = ONE >>> ki_shift_q;
    assign sum        = up ? accumulator + step : accumulator - step;
    assign carry_low  = WIDTH'(kp_q) <<< FRAC;
    assign carry_high = FULL_RANGE - carry_low;

    always_comb begin
        accumulator_next = sum;
        coarse_next      = coarse;
        if (sum >= carry_high) begin
            if (coarse != 4'd15) begin
                accumulator_next = sum - HALF_RANGE;
                coarse_next      = coarse + 4'd1;
            end else begin
                accumulator_next = carry_high - WIDTH'(1);
            end
        end else if (sum < carry_low) begin
            if (coarse != 4'd0) begin
                accumulator_next = sum + HALF_RANGE;
                coarse_next      = coarse - 4'd1;
            end else begin
                accumulator_next = carry_low;
            end
        end
    end

    // PROPORTIONAL PATH
    // The decision is used on the first rising edge after the retime flop,
    // so the fine code moves one reference cycle after the detector fires.
    logic [5:0] integral_fine;
    logic [7:0] fine_next;

    assign integral_fine = accumulator_next[FRAC+5:FRAC];
    assign fine_next     = up ? {2'b00, integral_fine} + {4'd0, kp_q}
                              : {2'b00, integral_fine} - {4'd0, kp_q};

    // CODE REGISTERS
    always_ff @(posedge clk) begin
        if (rst) begin
            band        <= band_preset;
            coarse      <= coarse_preset;
            accumulator <= WIDTH'(fine_preset) <<< FRAC;
            fine        <= fine_preset;
        end else begin
            coarse      <= coarse_next;
            accumulator <= accumulator_next;
            if (fine_next[7])
                fine <= 6'd0;
            else if (fine_next[6])
                fine <= 6'd63;
            else
                fine <= fine_next[5:0];
        end
    end

    // STATUS
    assign integral = {1'b0, coarse, 5'd0} + {4'd0, accumulator[FRAC+5:FRAC]};
    assign at_limit = (coarse == 4'd0) || (coarse == 4'd15);

endmodule
