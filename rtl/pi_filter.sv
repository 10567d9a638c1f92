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
    input  logic [4:0]  ratio,                  // N, 13 to 16, sets the length of each cnt slot
    input  logic [2:0]  load_band,
    input  logic [3:0]  load_coarse,
    input  logic [13:0] load_integral,          // 6 integer and 8 fractional bits
    input  logic [2:0]  preset_band,            // codes until the second cnt edge after hold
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
    // share of time in 1/1024 that the slots still spend on the code before
    // the carry. It falls by 2^-ramp a cycle, so the oscillator sees the
    // difference as a ramp that the integral can follow.
    logic [10:0] blend_step;
    logic [9:0]  blend;
    logic [9:0]  blend_next;
    logic       upward;                         // direction of the latest carry
    logic       upward_next;
    logic       moved_since_load;               // a carry since the filter last loaded
    logic       moved_since_load_next;

    assign blend_step = 11'd1024 >> ((ramp > 4'd10) ? 4'd10 : ramp);

    // The ramp holds on an edge that ends a run of four equal decisions,
    // because the integral is then not keeping up with it. A carry error
    // beyond the integral's rate over the ramp is then followed more slowly
    // instead of running away.
    logic       last_decision;
    logic [2:0] run_length;                     // equal decisions in a row, 4 at most, 0 after a load
    logic [2:0] run_length_next;

    assign run_length_next = (run_length != 3'd0 && decision == last_decision)
                           ? ((run_length == 3'd4) ? 3'd4 : run_length + 3'd1) : 3'd1;

    always_ff @(posedge clk) begin
        last_decision <= decision;
        run_length    <= run ? run_length_next : 3'd0;
    end

    always_comb begin
        upward_next           = upward;
        moved_since_load_next = moved_since_load;
        if (!run) begin
            blend_next            = '0;
            upward_next           = 1'b1;
            moved_since_load_next = 1'b0;
        end else if (carry) begin
            blend_next            = 10'(11'd1024 - blend_step);
            upward_next           = carry_up_now;
            moved_since_load_next = 1'b1;
        end else if (run_length_next == 3'd4) begin
            blend_next = blend;
        end else begin
            blend_next = (11'(blend) > blend_step) ? 10'(11'(blend) - blend_step) : 10'd0;
        end
    end

    // X AND ITS FINE CODE PAIR
    // Both candidates of xi + bit, and their copies for the code before a
    // carry, are formed here on the reference clock, so the count-clock path
    // is only the accumulator add, the blender and a mux. Only a loaded
    // integral above 63 reaches the hold at 63.
    logic [13:0] x_running;
    logic [13:0] x_next;
    logic [5:0]  fine_low_next;
    logic [5:0]  fine_high_next;

    assign x_running      = decision ? carried[13:0] + proportional[13:0] : carried[13:0] - proportional[13:0];
    assign x_next         = run ? x_running : load_integral;
    assign fine_low_next  = x_next[13:8];
    assign fine_high_next = (x_next[13:8] == 6'd63) ? 6'd63 : x_next[13:8] + 6'd1;

    // The code before the carry: coarse back by one, fine 32 further on.
    // Until the first carry after a load it is the code itself, because the
    // time-weighted blender can still owe a slot from an earlier blend.
    logic [5:0] fine_low_old_next;
    logic [5:0] fine_high_old_next;
    logic [3:0] coarse_old_next;

    function automatic logic [5:0] moved(input logic [5:0] fine, input logic up);
        if (up)
            moved = (fine > 6'd31) ? 6'd63 : fine + 6'd32;
        else
            moved = (fine < 6'd32) ? 6'd0 : fine - 6'd32;
    endfunction

    assign fine_low_old_next  = moved_since_load_next ? moved(fine_low_next, upward_next) : fine_low_next;
    assign fine_high_old_next = moved_since_load_next ? moved(fine_high_next, upward_next) : fine_high_next;
    assign coarse_old_next    = !moved_since_load_next ? coarse_next
                              : upward_next ? coarse_next - 4'd1 : coarse_next + 4'd1;

    // BLENDER TERMS OF THE LAST SLOT
    // Formed on the reference clock, so that no multiply follows the crossing:
    // blend L less 512 L (the decision), blend L (a new slot) and blend L less
    // 1024 L (an old slot). The last slot of a cycle is N - 8 DCO periods at
    // N = 13 to 15 and 4 at N = 16, which is {1, N[1:0]} for the N that
    // regs.sv accepts.
    logic [2:0]         last_length;
    logic [12:0]        last_product;
    logic signed [13:0] last_over_term;
    logic signed [13:0] last_keep_term;
    logic signed [13:0] last_take_term;

    assign last_length  = {1'b1, ratio[1:0]};
    assign last_product = blend_next * last_length;

    always_ff @(posedge clk) begin
        last_over_term <= $signed({1'b0, last_product}) - $signed({2'b00, last_length, 9'd0});
        last_keep_term <= $signed({1'b0, last_product});
        last_take_term <= $signed({1'b0, last_product}) - $signed({1'b0, last_length, 10'd0});
    end

    // REFERENCE-CLOCK REGISTERS
    logic [2:0] band_ref;
    logic [5:0] fine_low;
    logic [5:0] fine_high;
    logic [7:0] fraction;
    logic [5:0] fine_low_old;
    logic [5:0] fine_high_old;
    logic [3:0] coarse_old;
    logic       tick;                           // toggles on every reference edge out of hold

    always_ff @(posedge clk)
        tick <= !hold && !tick;

    always_ff @(posedge clk) begin
        if (run) begin
            integral        <= carried[13:0];
            integral_coarse <= coarse_next;
        end else begin
            integral        <= load_integral;
            integral_coarse <= load_coarse;
            band_ref        <= load_band;
        end
        fine_low         <= fine_low_next;
        fine_high        <= fine_high_next;
        fraction         <= x_next[7:0];
        blend            <= blend_next;
        upward           <= upward_next;
        moved_since_load <= moved_since_load_next;
        fine_low_old     <= fine_low_old_next;
        fine_high_old    <= fine_high_old_next;
        coarse_old       <= run ? coarse_old_next : load_coarse;
    end

    assign band_reference = band_ref;
    assign integral_code  = {1'b0, integral_coarse, 5'd0} + {4'd0, integral[13:8]};
    assign at_limit       = (integral_coarse == 4'd0) || (integral_coarse == 4'd15);

    // COUNT-CLOCK SIDE
    pi_filter_count slots (
        .cnt, .hold, .ratio, .band_ref, .integral_coarse, .fine_low, .fine_high, .fraction, .fine_low_old,
        .fine_high_old, .coarse_old, .blend, .last_over_term, .last_keep_term, .last_take_term, .tick,
        .preset_band, .preset_coarse, .preset_fine, .preset_accumulator, .band, .coarse, .fine
    );

endmodule


// Count-clock side of pi_filter: crossing copies, slot index, carry blender and fine-code modulator.
module pi_filter_count (
    input  logic               cnt,
    input  logic               hold,                    // DCO in reset, the codes show the presets
    input  logic [4:0]         ratio,                   // N, 13 to 16
    input  logic [2:0]         band_ref,                // reference clock
    input  logic [3:0]         integral_coarse,
    input  logic [5:0]         fine_low,
    input  logic [5:0]         fine_high,
    input  logic [7:0]         fraction,
    input  logic [5:0]         fine_low_old,
    input  logic [5:0]         fine_high_old,
    input  logic [3:0]         coarse_old,
    input  logic [9:0]         blend,
    input  logic signed [13:0] last_over_term,
    input  logic signed [13:0] last_keep_term,
    input  logic signed [13:0] last_take_term,
    input  logic               tick,
    input  logic [2:0]         preset_band,
    input  logic [3:0]         preset_coarse,
    input  logic [5:0]         preset_fine,
    input  logic [7:0]         preset_accumulator,
    output logic [2:0]         band,                    // count clock
    output logic [3:0]         coarse,
    output logic [5:0]         fine
);

    // COPIES
    // Every value read from the reference clock is copied here straight from
    // its flop, and only the copies feed the logic below, so the crossing is
    // flop to flop and the values of a reference edge are used from the
    // second cnt edge after it.
    logic [2:0]         band_copy;
    logic [3:0]         coarse_copy;
    logic [5:0]         fine_low_copy;
    logic [5:0]         fine_high_copy;
    logic [7:0]         fraction_copy;
    logic [5:0]         fine_low_old_copy;
    logic [5:0]         fine_high_old_copy;
    logic [3:0]         coarse_old_copy;
    logic [9:0]         blend_copy;
    logic signed [13:0] last_over_copy;
    logic signed [13:0] last_keep_copy;
    logic signed [13:0] last_take_copy;
    logic               tick_copy;
    logic [4:0]         ratio_copy;
    logic [7:0]         preset_accumulator_copy;

    always_ff @(posedge cnt) begin
        band_copy               <= band_ref;
        coarse_copy             <= integral_coarse;
        fine_low_copy           <= fine_low;
        fine_high_copy          <= fine_high;
        fraction_copy           <= fraction;
        fine_low_old_copy       <= fine_low_old;
        fine_high_old_copy      <= fine_high_old;
        coarse_old_copy         <= coarse_old;
        blend_copy              <= blend;
        last_over_copy          <= last_over_term;
        last_keep_copy          <= last_keep_term;
        last_take_copy          <= last_take_term;
        tick_copy               <= tick;
        ratio_copy              <= ratio;
        preset_accumulator_copy <= preset_accumulator;
    end

    // START AFTER HOLD
    // While the DCO is held in reset the codes show the presets. The first cnt
    // edge after hold only fills the copies, and the second is the first step,
    // from the preset accumulator. A mux is used rather than an asynchronous
    // load, because the presets can be written while hold is high. starting
    // repeats !running for the first step from a plain flop, because the
    // asynchronous flops are weak and running already drives the outputs.
    logic filled;                               // copies taken since hold
    logic running;                              // modulator stepped since hold
    logic starting;                             // this edge is the first step

    always_ff @(posedge cnt or posedge hold) begin
        if (hold) begin
            filled  <= 1'b0;
            running <= 1'b0;
        end else begin
            filled  <= 1'b1;
            running <= filled;
        end
    end

    always_ff @(posedge cnt)
        starting <= !filled;

    // SLOT INDEX
    // Slot 0 starts on the first cnt edge after the reference edge and lasts
    // 4 DCO periods, as do the others but the last. A changed tick copy shows
    // the second cnt edge after a reference edge, slot 1. The first step after
    // hold counts as slot 1 as well, because hold falls on a reference edge.
    logic       tick_seen;
    logic       new_cycle;
    logic [1:0] index;
    logic [1:0] index_now;
    logic [1:0] last_slot;                      // N/4 - 1
    logic       before_last;                    // the slot before the last started on the latest edge
    logic       last_now;

    assign last_slot = {1'b1, ratio_copy[4]};
    assign new_cycle = starting || tick_copy != tick_seen;
    assign index_now = new_cycle ? 2'd1 : (index == last_slot) ? 2'd0 : index + 2'd1;
    assign last_now  = !new_cycle && before_last;

    // CARRY BLENDER
    // A first-order delta-sigma weighted by slot length, so that blend is the
    // share of time, not of slots, on the code before the carry. error is the
    // time owed to that code in 1/1024 DCO periods, and a slot of L periods
    // takes the old code when error + blend L >= 512 L, which brings the debt
    // nearest zero, and then owes 1024 L less. For timing, the error after a
    // slot is kept as both of its candidates and the choice between them, and
    // every sum is formed for both candidates and both slot lengths at once,
    // so that only selects follow the adders.
    logic signed [15:0] keep_error;             // the error if the latest slot took the new code
    logic signed [15:0] take_error;             // and if it took the old one
    logic               took;
    logic signed [15:0] short_terms [3];        // blend L less 512 L, blend L, blend L less 1024 L, L = 4
    logic signed [15:0] last_terms [3];         // the same for the last slot
    logic signed [15:0] sums [2][2][3];         // [took][last slot][term]
    logic signed [15:0] keep;                   // the error after this slot, if it takes the new code
    logic signed [15:0] take;                   // and if it takes the old one
    logic               old_slot;

    assign short_terms[0] = $signed({{5{~blend_copy[9]}}, blend_copy[8:0], 2'b00});
    assign short_terms[1] = $signed({4'd0, blend_copy, 2'b00});
    assign short_terms[2] = $signed({4'hf, blend_copy, 2'b00});
    assign last_terms[0]  = 16'(last_over_copy);
    assign last_terms[1]  = 16'(last_keep_copy);
    assign last_terms[2]  = 16'(last_take_copy);

    always_comb
        for (int taken = 0; taken < 2; taken++)
            for (int last = 0; last < 2; last++)
                for (int term = 0; term < 3; term++)
                    sums[taken][last][term] = (taken != 0 ? take_error : keep_error)
                                            + (last != 0 ? last_terms[term] : short_terms[term]);

    assign old_slot = !sums[took][last_now][0][15];
    assign keep     = sums[took][last_now][1];
    assign take     = sums[took][last_now][2];

    // MODULATOR
    logic [7:0] accumulator;
    logic [8:0] accumulated;
    logic [2:0] band_count;
    logic [3:0] coarse_count;
    logic [5:0] fine_count;

    logic [8:0] accumulated_running;
    logic [8:0] accumulated_starting;

    // both sums at once, so that the first step's select follows the adders
    assign accumulated_running  = {1'b0, accumulator} + {1'b0, fraction_copy};
    assign accumulated_starting = {1'b0, preset_accumulator_copy} + {1'b0, fraction_copy};
    assign accumulated          = starting ? accumulated_starting : accumulated_running;

    // Only filled and running are reset by hold. The rest load on every edge
    // and are not shown or used until running is set.
    always_ff @(posedge cnt) begin
        tick_seen    <= tick_copy;
        index        <= index_now;
        before_last  <= index_now == last_slot - 2'd1;
        keep_error   <= filled ? keep : 16'sd0;
        take_error   <= filled ? take : 16'sd0;
        took         <= filled && old_slot;
        accumulator  <= accumulated[7:0];
        band_count   <= band_copy;
        coarse_count <= old_slot ? coarse_old_copy : coarse_copy;
        case ({old_slot, accumulated[8]})
            2'b00:   fine_count <= fine_low_copy;
            2'b01:   fine_count <= fine_high_copy;
            2'b10:   fine_count <= fine_low_old_copy;
            default: fine_count <= fine_high_old_copy;
        endcase
    end

    assign band   = running ? band_count : preset_band;
    assign coarse = running ? coarse_count : preset_coarse;
    assign fine   = running ? fine_count : preset_fine;

endmodule
