// Bang-bang proportional-integral filter with a first-order delta-sigma modulator on the count clock.
module pi_filter (
    input  logic        clk,                    // reference
    input  logic        cnt,                    // count clock
    input  logic        hold,                   // DCO in reset, count-clock codes show the presets
    input  logic        run,                    // apply decisions; when low, load the load_ values
    input  logic        up,                     // retimed decision, high when fb was late
    input  logic [3:0]  kp,                     // proportional gain in half fine LSBs
    input  logic [3:0]  ki_shift,               // integral step of 2^-ki_shift fine LSB
    input  logic [2:0]  load_band,
    input  logic [3:0]  load_coarse,
    input  logic [13:0] load_integral,          // 6 integer and 8 fractional bits
    input  logic [2:0]  preset_band,            // codes until the first cnt edge after hold
    input  logic [3:0]  preset_coarse,
    input  logic [5:0]  preset_fine,
    input  logic [7:0]  preset_accumulator,
    output logic [2:0]  band,                   // count clock
    output logic [3:0]  coarse,
    output logic [5:0]  fine,
    output logic [13:0] integral,               // reference clock
    output logic [2:0]  band_reference,
    output logic [3:0]  integral_coarse,
    output logic [9:0]  integral_code,          // integral_coarse * 32 + floor(integral)
    output logic        at_limit
);

    localparam logic signed [15:0] ONE         = 16'sd256;
    localparam logic signed [15:0] HALF_RANGE  = 16'sd8192;     // 32 fine LSBs
    localparam logic signed [15:0] CARRY_UP    = 16'sd15872;    // 62.0
    localparam logic signed [15:0] TOP_HOLD    = 16'sd15871;    // 61 + 255/256

    // INTEGRAL PATH
    logic [3:0]         shift;
    logic signed [15:0] step;
    logic signed [15:0] sum;
    logic signed [15:0] carried;
    logic [3:0]         coarse_next;

    assign shift = (ki_shift > 4'd8) ? 4'd8 : ki_shift;
    assign step  = ONE >>> shift;
    assign sum   = $signed({2'b00, integral}) + (up ? step : -step);

    always_comb begin
        carried     = sum;
        coarse_next = integral_coarse;
        if (sum >= CARRY_UP) begin
            if (integral_coarse != 4'd15) begin
                carried     = sum - HALF_RANGE;
                coarse_next = integral_coarse + 4'd1;
            end else begin
                carried     = TOP_HOLD;
            end
        end else if (sum < ONE) begin
            if (integral_coarse != 4'd0) begin
                carried     = sum + HALF_RANGE;
                coarse_next = integral_coarse - 4'd1;
            end else begin
                carried     = ONE;
            end
        end
    end

    // PROPORTIONAL PATH
    logic signed [15:0] proportional;
    logic signed [15:0] x_next;

    assign proportional = $signed({5'd0, kp, 7'd0});
    assign x_next = run ? carried + (up ? proportional : -proportional)
                        : $signed({2'b00, load_integral});

    // FINE CODE PAIR
    // Both candidates of clamp(xi + bit) are formed here on the reference
    // clock, so the count-clock path is only the accumulator add and a mux.
    logic signed [7:0] x_integer;
    logic signed [8:0] x_integer_up;
    logic [5:0]        fine_low_next;
    logic [5:0]        fine_high_next;

    assign x_integer    = x_next[15:8];
    assign x_integer_up = 9'(x_integer) + 9'sd1;

    always_comb begin
        if (x_integer < 0)
            fine_low_next = 6'd0;
        else if (x_integer > 8'sd63)
            fine_low_next = 6'd63;
        else
            fine_low_next = x_integer[5:0];

        if (x_integer_up < 0)
            fine_high_next = 6'd0;
        else if (x_integer_up > 9'sd63)
            fine_high_next = 6'd63;
        else
            fine_high_next = x_integer_up[5:0];
    end

    // REFERENCE-CLOCK REGISTERS
    logic [2:0] band_ref;
    logic [5:0] fine_low;
    logic [5:0] fine_high;
    logic [7:0] fraction;

    always_ff @(posedge clk) begin
        if (run) begin
            integral        <= carried[13:0];
            integral_coarse <= coarse_next;
        end else begin
            integral        <= load_integral;
            integral_coarse <= load_coarse;
            band_ref        <= load_band;
        end
        fine_low  <= fine_low_next;
        fine_high <= fine_high_next;
        fraction  <= x_next[7:0];
    end

    assign band_reference = band_ref;
    assign integral_code  = {1'b0, integral_coarse, 5'd0} + {4'd0, integral[13:8]};
    assign at_limit       = (integral_coarse == 4'd0) || (integral_coarse == 4'd15);

    // MODULATOR
    // Every rising cnt edge reads the values of the latest rising reference
    // edge before it. In lock the nearest cnt edge falls at least one DCO
    // period from the reference edge, which the timing constraints must cover.
    // While the DCO is held in reset the codes show the presets, and the first
    // cnt edge after it starts from the preset accumulator. A mux is used
    // rather than an asynchronous load, because the presets can be written
    // while hold is high.
    logic       first;                          // no cnt edge since hold
    logic [7:0] accumulator;
    logic [8:0] accumulated;
    logic [2:0] band_count;
    logic [3:0] coarse_count;
    logic [5:0] fine_count;

    assign accumulated = {1'b0, first ? preset_accumulator : accumulator} + {1'b0, fraction};

    always_ff @(posedge cnt or posedge hold) begin
        if (hold) begin
            first        <= 1'b1;
            accumulator  <= '0;
            band_count   <= '0;
            coarse_count <= '0;
            fine_count   <= '0;
        end else begin
            first        <= 1'b0;
            accumulator  <= accumulated[7:0];
            band_count   <= band_ref;
            coarse_count <= integral_coarse;
            fine_count   <= accumulated[8] ? fine_high : fine_low;
        end
    end

    assign band   = first ? preset_band : band_count;
    assign coarse = first ? preset_coarse : coarse_count;
    assign fine   = first ? preset_fine : fine_count;

endmodule
