// Bang-bang proportional-integral filter with a first-order delta-sigma modulator on the count clock.
module pi_filter (
    input  logic        clk,                    // reference
    input  logic        cnt,                    // count clock
    input  logic        hold,                   // DCO in reset, count-clock codes show the presets
    input  logic        run,                    // apply decisions; when low, load the load_ values
    input  logic        up,                     // retimed decision, high when fb was late
    input  logic [5:0]  kp,                     // proportional term in quarter fine LSBs
    input  logic [2:0]  ki_shift,               // integral step of 2^-ki_shift fine LSB
    input  logic        late,                   // apply the decision of the previous edge
    input  logic [3:0]  ramp,                   // a carry takes 2^ramp cycles, 10 above 10; 0 carries at once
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

    localparam logic signed [15:0] ONE        = 16'sd256;
    localparam logic signed [15:0] HALF_RANGE = 16'sd8192;      // 32 fine LSBs
    localparam logic signed [15:0] CARRY_TOP  = 16'sd15872;     // 62.0
    localparam logic signed [15:0] HEADROOM   = 16'sd1792;      // 7 LSB, in a gear that blends its carries
    localparam logic [5:0]         KP_TOP     = 6'd56;          // 14 LSB

    // DECISION
    logic up_late;
    logic decision;

    always_ff @(posedge clk)
        up_late <= up;

    assign decision = late ? up_late : up;

    // PROPORTIONAL TERM
    // A term above 14 LSB reads as 14 LSB, because a carry from one of the
    // moved-in carry points must land inside the other.
    logic signed [15:0] proportional;

    assign proportional = $signed({4'd0, (kp > KP_TOP) ? KP_TOP : kp, 6'd0});

    // INTEGRAL PATH
    // The carry points move in by the proportional term, so x stays inside
    // 1 to 62 and the modulator never clips a large proportional kick. In a
    // gear that blends its carries they move in 7 LSB more, which hold the
    // fine word of the code before a carry while the blend still uses it.
    logic signed [15:0] step;
    logic signed [15:0] sum;
    logic signed [15:0] carry_up;
    logic signed [15:0] carry_down;
    logic signed [15:0] carried;
    logic [3:0]         coarse_next;

    assign step       = ONE >>> ki_shift;
    assign sum        = $signed({2'b00, integral}) + (decision ? step : -step);
    logic signed [15:0] headroom;

    assign headroom   = (ramp != 4'd0) ? HEADROOM : 16'sd0;
    assign carry_up   = CARRY_TOP - proportional - headroom;
    assign carry_down = ONE + proportional + headroom;

    logic carry;
    logic carry_up_now;

    always_comb begin
        carried      = sum;
        coarse_next  = integral_coarse;
        carry        = 1'b0;
        carry_up_now = 1'b0;
        if (sum >= carry_up) begin
            if (integral_coarse != 4'd15) begin
                carried      = sum - HALF_RANGE;
                coarse_next  = integral_coarse + 4'd1;
                carry        = 1'b1;
                carry_up_now = 1'b1;
            end else begin
                carried     = carry_up - 16'sd1;
            end
        end else if (sum < carry_down) begin
            if (integral_coarse != 4'd0) begin
                carried     = sum + HALF_RANGE;
                coarse_next = integral_coarse - 4'd1;
                carry       = 1'b1;
            end else begin
                carried     = carry_down;
            end
        end
    end

    // CARRY BLEND
    // The coarse step differs from the 32 fine LSBs that the carry takes from
    // the integral by a few LSB, and by the mismatch of the coarse bits it
    // changes, so a carry does not move every cnt slot at once. blend is the
    // share of the slots in 1/1024 that still take the code before the
    // carry. It falls by 2^-ramp a cycle, so the oscillator sees the
    // difference as a ramp that the integral can follow.
    logic [10:0] blend_step;
    logic [9:0]  blend;
    logic [9:0]  blend_next;
    logic       upward;                         // direction of the latest carry
    logic       upward_next;

    assign blend_step = 11'd1024 >> ((ramp > 4'd10) ? 4'd10 : ramp);

    always_comb begin
        upward_next = upward;
        if (!run) begin
            blend_next  = '0;
            upward_next = 1'b1;
        end else if (carry) begin
            blend_next  = 10'(11'd1024 - blend_step);
            upward_next = carry_up_now;
        end else begin
            blend_next = (11'(blend) > blend_step) ? 10'(11'(blend) - blend_step) : 10'd0;
        end
    end

    // X AND ITS FINE CODE PAIR
    // Both candidates of xi + bit, and their copies for the code before a
    // carry, are formed here on the reference clock, so the count-clock path
    // is only the two accumulator adds and a mux. Only a loaded integral
    // above 63 reaches the hold at 63.
    logic [13:0] x_running;
    logic [13:0] x_next;
    logic [5:0]  fine_low_next;
    logic [5:0]  fine_high_next;

    assign x_running      = decision ? carried[13:0] + proportional[13:0] : carried[13:0] - proportional[13:0];
    assign x_next         = run ? x_running : load_integral;
    assign fine_low_next  = x_next[13:8];
    assign fine_high_next = (x_next[13:8] == 6'd63) ? 6'd63 : x_next[13:8] + 6'd1;

    // The code before the carry: coarse back by one, fine 32 further on
    logic [5:0] fine_low_old_next;
    logic [5:0] fine_high_old_next;
    logic [3:0] coarse_old_next;

    function automatic logic [5:0] moved(input logic [5:0] fine, input logic up);
        if (up)
            moved = (fine > 6'd31) ? 6'd63 : fine + 6'd32;
        else
            moved = (fine < 6'd32) ? 6'd0 : fine - 6'd32;
    endfunction

    assign fine_low_old_next  = moved(fine_low_next, upward_next);
    assign fine_high_old_next = moved(fine_high_next, upward_next);
    assign coarse_old_next    = upward_next ? coarse_next - 4'd1 : coarse_next + 4'd1;

    // REFERENCE-CLOCK REGISTERS
    logic [2:0] band_ref;
    logic [5:0] fine_low;
    logic [5:0] fine_high;
    logic [7:0] fraction;
    logic [5:0] fine_low_old;
    logic [5:0] fine_high_old;
    logic [3:0] coarse_old;

    always_ff @(posedge clk) begin
        if (run) begin
            integral        <= carried[13:0];
            integral_coarse <= coarse_next;
        end else begin
            integral        <= load_integral;
            integral_coarse <= load_coarse;
            band_ref        <= load_band;
        end
        fine_low      <= fine_low_next;
        fine_high     <= fine_high_next;
        fraction      <= x_next[7:0];
        blend         <= blend_next;
        upward        <= upward_next;
        fine_low_old  <= fine_low_old_next;
        fine_high_old <= fine_high_old_next;
        coarse_old    <= run ? coarse_old_next : load_coarse;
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
    logic [9:0]  blender;
    logic [10:0] blended;
    logic [2:0] band_count;
    logic [3:0] coarse_count;
    logic [5:0] fine_count;

    assign accumulated = {1'b0, first ? preset_accumulator : accumulator} + {1'b0, fraction};
    assign blended     = {1'b0, blender} + {1'b0, blend};

    always_ff @(posedge cnt or posedge hold) begin
        if (hold) begin
            first        <= 1'b1;
            accumulator  <= '0;
            blender      <= '0;
            band_count   <= '0;
            coarse_count <= '0;
            fine_count   <= '0;
        end else begin
            first        <= 1'b0;
            accumulator  <= accumulated[7:0];
            blender      <= blended[9:0];
            band_count   <= band_ref;
            coarse_count <= blended[10] ? coarse_old : integral_coarse;
            case ({blended[10], accumulated[8]})
                2'b00:   fine_count <= fine_low;
                2'b01:   fine_count <= fine_high;
                2'b10:   fine_count <= fine_low_old;
                default: fine_count <= fine_high_old;
            endcase
        end
    end

    assign band   = first ? preset_band : band_count;
    assign coarse = first ? preset_coarse : coarse_count;
    assign fine   = first ? preset_fine : fine_count;

endmodule
