`timescale 1ps / 1fs

module tb_pi_filter;

    localparam realtime PERIOD = 3200.0;

    logic        clk = 1'b0;
    logic        cnt = 1'b0;
    logic        hold = 1'b0;
    logic        run = 1'b0;
    logic        up = 1'b0;
    logic [5:0]  kp = 6'd1;
    logic [2:0]  ki_shift = 3'd6;
    logic        late = 1'b0;
    logic [3:0]  ramp = 4'd0;
    logic [4:0]  ratio = 5'd16;
    logic [2:0]  load_band = 3'd4;
    logic [3:0]  load_coarse = 4'd8;
    logic [13:0] load_integral = 14'd8192;
    logic [2:0]  preset_band = 3'd4;
    logic [3:0]  preset_coarse = 4'd8;
    logic [5:0]  preset_fine = 6'd32;
    logic [7:0]  preset_accumulator = 8'd0;
    logic [2:0]  band;
    logic [3:0]  coarse;
    logic [5:0]  fine;
    logic [13:0] integral;
    logic [2:0]  band_reference;
    logic [3:0]  integral_coarse;
    logic [9:0]  integral_code;
    logic        at_limit;
    logic        reset_seen = 1'b0;

    `include "check.svh"

    pi_filter dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // COUNT CLOCK
    // floor(N/4) edges a cycle, four DCO periods apart, the first where the
    // divider bench placed it in lock (2.17, 3.18, 4.19 and 1.21 DCO periods
    // after the reference edge for N = 13 to 16). The last slot of a cycle is
    // N - 8 periods long at N = 13 to 15.
    function automatic realtime first_cnt(input int n);
        case (n)
            13:      return 534.0;
            14:      return 727.0;
            15:      return 894.0;
            default: return 242.0;
        endcase
    endfunction

    initial begin
        forever begin
            realtime spacing;
            @(posedge clk);
            spacing = 4.0 * PERIOD / ratio;
            #(first_cnt(ratio)) cnt = 1'b1;
            repeat (ratio / 4 - 1) begin
                #(spacing / 2) cnt = 1'b0;
                #(spacing / 2) cnt = 1'b1;
            end
            #(spacing / 2) cnt = 1'b0;
        end
    end

    // REFERENCE MODEL
    // Integral in 1/256 LSB; x kept as an integer of 1/256 LSB.
    logic model_up_late = 1'b0;
    int model_integral;
    int model_coarse;
    int model_band;
    int model_x;
    int model_accumulator;
    int model_fine;
    int model_cnt_coarse;
    int model_cnt_band;
    int model_blend;
    int model_direction = 0;
    int model_run_length;                       // equal decisions applied in a row, 4 at most
    int model_last_decision;
    int model_error;
    int model_index;
    logic model_filled = 1'b0;
    logic model_running = 1'b0;

    function automatic int clamp(input int value, input int low, input int high);
        return value < low ? low : value > high ? high : value;
    endfunction

    function automatic int floor_div(input int value, input int divisor);
        return (value >= 0) ? value / divisor : -((-value + divisor - 1) / divisor);
    endfunction

    always @(posedge clk) begin
        int d, i1, p, h, blend_step;
        logic applied;
        applied = late ? model_up_late : up;
        model_up_late = up;
        blend_step = 1024 >> ((ramp > 10) ? 10 : ramp);
        h = (ramp != 0) ? 7 * 256 : 0;
        if (run) begin
            d = applied ? 1 : -1;
            model_run_length = (model_run_length != 0 && d == model_last_decision)
                             ? ((model_run_length == 4) ? 4 : model_run_length + 1) : 1;
            model_last_decision = d;
            p = ((kp > 56) ? 56 : kp) * 64;
            i1 = model_integral + d * (256 >> ki_shift);
            if (i1 >= 62 * 256 - p - h && model_coarse < 15) begin
                i1 -= 32 * 256;
                model_coarse++;
                model_direction = 1;
                model_blend = 1024 - blend_step;
            end else if (i1 < 256 + p + h && model_coarse > 0) begin
                i1 += 32 * 256;
                model_coarse--;
                model_direction = -1;
                model_blend = 1024 - blend_step;
            end else if (model_run_length < 4) begin
                model_blend = (model_blend > blend_step) ? model_blend - blend_step : 0;
            end
            if (model_coarse == 15 && i1 >= 62 * 256 - p - h) i1 = 62 * 256 - p - h - 1;
            if (model_coarse == 0 && i1 < 256 + p + h) i1 = 256 + p + h;
            model_integral = i1;
            model_x = i1 + d * p;
        end else begin
            model_integral = load_integral;
            model_coarse = load_coarse;
            model_band = load_band;
            model_x = load_integral;
            model_blend = 0;
            model_direction = 0;
            model_run_length = 0;
        end
    end

    // A cnt edge steps with the values the cnt edge before it saw, so the
    // values of reference edge n reach the codes on the second cnt edge after
    // it. That edge starts slot 1 of the cycle. The first cnt edge after hold
    // only takes the values, and the second steps from the preset accumulator.
    int cnt_after;                              // cnt edges since the reference edge
    int seen_x;
    int seen_coarse;
    int seen_band;
    int seen_blend;
    int seen_direction;
    int used_blend;                             // blend of the slot the latest cnt edge started

    always @(posedge clk) cnt_after = 0;

    always @(posedge cnt) begin
        cnt_after++;
        if (!hold) begin
            int fraction, bit_out, length;
            model_index = (cnt_after == 2) ? 1 : (model_index + 1) % (ratio / 4);
            length = (model_index == ratio / 4 - 1) ? ratio - 4 * (ratio / 4 - 1) : 4;
            if (model_filled) begin
                fraction = seen_x - 256 * floor_div(seen_x, 256);
                if (!model_running) model_accumulator = preset_accumulator;
                model_running = 1'b1;
                model_accumulator += fraction;
                bit_out = model_accumulator >= 256;
                model_accumulator %= 256;
                model_fine = clamp(floor_div(seen_x, 256) + bit_out, 0, 63);
                model_cnt_coarse = seen_coarse;
                model_error += seen_blend * length;
                if (2 * model_error >= 1024 * length) begin
                    model_error -= 1024 * length;
                    model_fine = clamp(model_fine + 32 * seen_direction, 0, 63);
                    model_cnt_coarse = seen_coarse - seen_direction;
                end
                model_cnt_band = seen_band;
                used_blend = seen_blend;
            end
            model_filled = 1'b1;
        end
        seen_x = model_x;
        seen_coarse = model_coarse;
        seen_band = model_band;
        seen_blend = model_blend;
        seen_direction = model_direction;
    end

    always @(posedge hold) begin
        model_filled = 1'b0;
        model_running = 1'b0;
        model_error = 0;
        model_index = 0;
    end

    function automatic logic codes_match();
        if (!model_running)
            return fine === preset_fine && coarse === preset_coarse && band === preset_band;
        return fine === 6'(model_fine) && coarse === 4'(model_cnt_coarse) && band === 3'(model_cnt_band);
    endfunction

    // CHECKS
    int ref_errors = 0;
    int cnt_errors = 0;
    logic checking = 1'b0;

    always @(posedge clk) begin
        #1;
        if (checking && (integral !== 14'(model_integral) || integral_coarse !== 4'(model_coarse))) begin
            ref_errors++;
            if (ref_errors <= 3)
                $display("  integral %0d.%0d coarse %0d, model %0d.%0d coarse %0d",
                         integral >> 8, integral & 255, integral_coarse,
                         model_integral / 256, model_integral % 256, model_coarse);
        end
        if (checking && integral_code !== 10'(model_coarse * 32 + model_integral / 256))
            ref_errors++;
        if (checking && at_limit !== (model_coarse == 0 || model_coarse == 15))
            ref_errors++;
    end

    always @(posedge cnt) begin
        #1;
        if (checking && !codes_match()) begin
            cnt_errors++;
            if (cnt_errors <= 3)
                $display("  fine %0d coarse %0d band %0d, model %0d %0d %0d at %0.1f ns",
                         fine, coarse, band, model_fine, model_cnt_coarse, model_cnt_band, $realtime / 1000.0);
        end
    end

    // UNKNOWN WATCH
    always @(posedge clk) begin
        if (hold) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown({band, coarse, fine, integral, integral_code, at_limit})) begin
            unknown_errors++;
            $display("  unknown: band %b coarse %b fine %b integral %b at_limit %b", band, coarse, fine, integral, at_limit);
        end
    end

    // STIMULUS
    // Inputs change on the falling edge, as they do behind the retime flop.
    int seed = 11;

    task automatic start(input [3:0] c, input int value, input [5:0] gain, input [2:0] shift,
                         input [7:0] accumulator, input delayed = 1'b0, input [3:0] carry_ramp = 4'd0);
        @(negedge clk);
        checking = 1'b0;
        hold = 1'b1;
        run = 1'b0;
        load_coarse = c;
        load_integral = 14'(value);
        preset_coarse = c;
        preset_fine = 6'(value / 256);
        preset_accumulator = accumulator;
        kp = gain;
        ki_shift = shift;
        late = delayed;
        ramp = carry_ramp;
        @(negedge clk);
        // hold falls just after a reference edge, as dco_reset does
        @(posedge clk) #1 hold = 1'b0;
        @(negedge clk);
        run = 1'b1;
        checking = 1'b1;
    endtask

    // A new N takes effect under the hold of the next start
    task automatic change_ratio(input int n);
        @(negedge clk);
        checking = 1'b0;
        ratio = 5'(n);
    endtask

    task automatic random_run(input int cycles, input int bias_percent);
        repeat (cycles) begin
            up = ($urandom(seed) % 100) < bias_percent;
            seed++;
            @(negedge clk);
        end
    endtask

    // fine codes seen on the cnt edges of one reference cycle
    int slot_sum;
    int slot_count;
    int lowest_fine;
    int highest_fine;

    always @(posedge cnt) begin
        int value;
        #2;
        value = fine;
        slot_sum += value;
        slot_count++;
        if (value < lowest_fine) lowest_fine = value;
        if (value > highest_fine) highest_fine = value;
    end

    // slots on a watched coarse code, the code before a carry
    int watch_coarse = -1;
    int old_slots;
    int old_lowest;
    int old_highest;

    always @(posedge cnt) begin
        #2;
        if (coarse == 4'(watch_coarse) && watch_coarse >= 0) begin
            old_slots++;
            if (int'(fine) < old_lowest) old_lowest = fine;
            if (int'(fine) > old_highest) old_highest = fine;
        end
    end

    task automatic watch(input int code);
        watch_coarse = code;
        old_slots = 0;
        old_lowest = 99;
        old_highest = -1;
    endtask

    // Time on the watched code less the blend's share of the time, summed
    // over the slots since timing was set, and its largest magnitude.
    logic    timing = 1'b0;
    realtime slot_start;
    realtime share_error;
    realtime share_worst;
    logic    slot_watched;
    int      slot_blend;

    always @(posedge cnt) begin
        if (timing) begin
            share_error += ((slot_watched ? 1024.0 : 0.0) - slot_blend) * ($realtime - slot_start) / 1024.0;
            if (share_error > share_worst) share_worst = share_error;
            if (-share_error > share_worst) share_worst = -share_error;
        end
        slot_start = $realtime;
        #1;
        slot_watched = coarse == 4'(watch_coarse) && watch_coarse >= 0;
        slot_blend = used_blend;
    end

    task automatic alternate(input int cycles);
        repeat (cycles) begin
            up = !up;
            @(negedge clk);
        end
    endtask

    // A carry from coarse 6 with ramp 3, then the old code's slots over the
    // 7 cycles after it and none after the ramp.
    task automatic blended_carry(input int value, input logic decision, input int landed_coarse, input int landed,
                                 input int old_low, input int old_high);
        start(4'd6, value, 6'd1, 3'd4, 8'd0, 1'b0, 4'd3);
        ref_errors = 0;
        cnt_errors = 0;
        up = decision;
        @(posedge clk);
        @(posedge cnt) #3;
        watch(6);
        @(negedge clk);
        expect_true(integral_coarse == 4'(landed_coarse) && integral == 14'(landed),
                    $sformatf("coarse %0d integral %0d after the carry", integral_coarse, integral));
        alternate(7);
        expect_true(old_slots == 14 && old_lowest >= old_low && old_highest <= old_high,
                    $sformatf("%0d slots on coarse 6 with fine %0d to %0d", old_slots, old_lowest, old_highest));
        watch(6);
        alternate(12);
        expect_true(old_slots == 0, $sformatf("%0d slots on coarse 6 after the ramp", old_slots));
        expect_true(ref_errors == 0 && cnt_errors == 0, "model mismatch");
        watch(-1);
    endtask

    // From 40.0 at coarse 8, decisions biased up and then down across carries
    task automatic drifting_run(input [5:0] gain, input [2:0] shift, input delayed, input [3:0] carry_ramp,
                                input int up_cycles, input int up_percent, input int down_cycles,
                                input int down_percent);
        start(4'd8, 40 * 256, gain, shift, 8'd0, delayed, carry_ramp);
        ref_errors = 0;
        cnt_errors = 0;
        random_run(up_cycles, up_percent);
        random_run(down_cycles, down_percent);
        expect_true(ref_errors == 0 && cnt_errors == 0,
                    $sformatf("%0d reference and %0d cnt mismatches", ref_errors, cnt_errors));
    endtask

    task automatic clear_slots();
        slot_sum = 0;
        slot_count = 0;
        lowest_fine = 99;
        highest_fine = -1;
    endtask

    int previous_fine;
    int previous_code;
    int total_up;
    int total_down;
    logic previous_decision;

    initial begin
        // HOLD AND PRESETS
        begin_case("codes follow the presets during hold, without cnt edges");
        force cnt = 1'b0;
        hold = 1'b1;
        #100;
        preset_band = 3'd6;
        preset_coarse = 4'd3;
        preset_fine = 6'd41;
        #100;
        expect_true(band == 3'd6 && coarse == 4'd3 && fine == 6'd41,
                    $sformatf("band %0d coarse %0d fine %0d", band, coarse, fine));
        preset_fine = 6'd9;
        #100;
        expect_true(fine == 6'd9, $sformatf("fine %0d after a preset change during hold", fine));
        release cnt;
        end_case();

        begin_case("loads band, coarse and integral while run is low");
        load_band = 3'd5;
        load_coarse = 4'd11;
        load_integral = 14'd4660;
        repeat (2) @(posedge clk);
        #1;
        expect_true(band_reference == 3'd5 && integral_coarse == 4'd11 && integral == 14'd4660,
                    $sformatf("band %0d coarse %0d integral %0d", band_reference, integral_coarse, integral));
        end_case();

        begin_case("second cnt edge after hold runs the modulator from the preset accumulator");
        // integral 18.2 (0x12.33), accumulator preset 0xe0: 0xe0 + 0x33 carries
        @(negedge clk);
        hold = 1'b1;
        load_integral = 14'h1233;
        preset_fine = 6'd17;
        preset_accumulator = 8'he0;
        @(negedge clk);
        @(posedge clk) #1 hold = 1'b0;
        @(posedge cnt) #1;
        expect_true(fine == 6'd17, $sformatf("fine %0d on the first cnt edge, expected the preset 17", fine));
        @(posedge cnt) #1;
        expect_true(fine == 6'd19 && dut.slots.accumulator == 8'h13,
                    $sformatf("fine %0d accumulator %0h, expected 19 and 13", fine, dut.slots.accumulator));
        @(posedge cnt) #1;
        expect_true(fine == 6'd18 && dut.slots.accumulator == 8'h46,
                    $sformatf("fine %0d accumulator %0h, expected 18 and 46", fine, dut.slots.accumulator));
        end_case();

        begin_case("a loaded integral above 63 holds fine at 63 and never wraps it");
        @(negedge clk);
        hold = 1'b0;
        run = 1'b0;
        load_integral = 14'(63 * 256 + 200);
        repeat (2) @(posedge clk);
        #1;
        clear_slots();
        repeat (20) @(posedge clk);
        expect_true(lowest_fine == 63 && highest_fine == 63, $sformatf("fine ranged %0d to %0d", lowest_fine, highest_fine));
        end_case();

        // ARITHMETIC AGAINST THE MODEL
        begin_case("tracking gear against the model, random decisions");
        start(4'd8, 30 * 256 + 77, 6'd1, 3'd6, 8'd31);
        ref_errors = 0;
        cnt_errors = 0;
        random_run(600, 50);
        expect_true(ref_errors == 0 && cnt_errors == 0,
                    $sformatf("%0d reference and %0d cnt mismatches", ref_errors, cnt_errors));
        end_case();

        begin_case("late acquisition gear against the model, drifting decisions across carries");
        drifting_run(6'd48, 3'd1, 1'b1, 4'd0, 400, 80, 800, 20);
        end_case();

        begin_case("every kp above 14 LSB and every ki_shift against the model at N = 13 spacing");
        change_ratio(13);
        ref_errors = 0;
        cnt_errors = 0;
        for (int shift = 0; shift <= 7; shift++) begin
            start(4'd7, 33 * 256 + 5, 6'(55 + shift), 3'(shift), 8'd128, 1'(shift % 2));
            random_run(80, 60);
        end
        expect_true(ref_errors == 0 && cnt_errors == 0,
                    $sformatf("%0d reference and %0d cnt mismatches", ref_errors, cnt_errors));
        change_ratio(16);
        end_case();

        // PROPORTIONAL LATENCY
        // kp = 4 is one LSB and ki_shift = 7 a step of 1/128, so the fine code
        // moves by two LSB on a reversal, at the second cnt edge after the
        // reference edge that uses the decision.
        begin_case("proportional term reaches the fine code on the second cnt edge after the reference edge");
        start(4'd8, 32 * 256 + 128, 6'd4, 3'd7, 8'd0);
        previous_decision = up;
        for (int i = 0; i < 40; i++) begin
            logic decision;
            decision = (i % 5) < 2;
            up = decision;
            @(posedge clk);
            previous_fine = fine;
            expect_true(i == 0 || previous_fine == (previous_decision ? 33 : 31) || previous_fine == (previous_decision ? 34 : 32),
                        $sformatf("fine %0d at the reference edge after decision %0d", previous_fine, previous_decision));
            @(posedge cnt) #1;
            expect_true(i == 0 || fine == (previous_decision ? 33 : 31) || fine == (previous_decision ? 34 : 32),
                        $sformatf("fine %0d on the first cnt edge, which still takes decision %0d", fine,
                                  previous_decision));
            @(posedge cnt) #1;
            expect_true(fine == (decision ? 33 : 31) || fine == (decision ? 34 : 32),
                        $sformatf("decision %0d gave fine %0d on the second cnt edge", decision, fine));
            previous_decision = decision;
            @(negedge clk);
        end
        end_case();

        begin_case("late gear moves the fine code one reference edge later");
        start(4'd8, 32 * 256 + 128, 6'd4, 3'd7, 8'd0, 1'b1);
        previous_decision = up;
        for (int i = 0; i < 40; i++) begin
            logic decision;
            decision = (i % 5) < 2;
            up = decision;
            @(posedge clk);
            @(posedge cnt);
            @(posedge cnt) #1;
            expect_true(i == 0 || fine == (previous_decision ? 33 : 31) || fine == (previous_decision ? 34 : 32),
                        $sformatf("decision %0d before gave fine %0d on the second cnt edge", previous_decision,
                                  fine));
            previous_decision = decision;
            @(negedge clk);
        end
        end_case();

        begin_case("quarter-LSB proportional term moves the mean fine code by half an LSB between decisions");
        // Alternating decisions hold the integral at 31.0; the fine codes of the
        // four slots that use an up decision's x sum to 2 + 1/32 more than
        // those of a down decision. They run from the second cnt edge after
        // the reference edge to the first after the next.
        start(4'd8, 31 * 256, 6'd1, 3'd7, 8'd0);
        total_up = 0;
        total_down = 0;
        up = 1'b1;
        @(posedge clk);
        @(posedge cnt) #3;
        clear_slots();
        previous_decision = 1'b1;
        for (int i = 0; i < 64; i++) begin
            @(negedge clk);
            up = !up;
            @(posedge clk);
            @(posedge cnt) #3;
            if (previous_decision)
                total_up += slot_sum;
            else
                total_down += slot_sum;
            expect_true(slot_count == 4, $sformatf("%0d cnt slots in a cycle", slot_count));
            clear_slots();
            previous_decision = up;
        end
        expect_true(total_up - total_down >= 63 && total_up - total_down <= 67,
                    $sformatf("slot sums differ by %0d over 32 pairs, expected 65", total_up - total_down));
        end_case();

        // ENDS OF THE FINE RANGE
        begin_case("lock code of 62.3 at coarse 15 never wraps fine, tracking gear");
        start(4'd15, 61 * 256 + 200, 6'd1, 3'd6, 8'd0);
        clear_slots();
        random_run(300, 70);
        expect_true(lowest_fine >= 58 && highest_fine <= 62,
                    $sformatf("fine ranged %0d to %0d", lowest_fine, highest_fine));
        expect_true(integral_coarse == 4'd15 && integral <= 14'(62 * 256 - 64 - 1),
                    $sformatf("coarse %0d integral %0d", integral_coarse, integral));
        expect_true(ref_errors == 0 && cnt_errors == 0, "model mismatch");
        end_case();

        begin_case("kp of 14 LSB at coarse 15 is never clipped: fine reaches 62 at most");
        start(4'd15, 61 * 256, 6'd56, 3'd0, 8'd0);
        clear_slots();
        random_run(200, 90);
        expect_true(lowest_fine >= 32 && highest_fine == 62,
                    $sformatf("fine ranged %0d to %0d", lowest_fine, highest_fine));
        expect_true(integral_coarse == 4'd15 && integral == 14'(48 * 256 - 1),
                    $sformatf("coarse %0d integral %0d", integral_coarse, integral));
        end_case();

        begin_case("kp of 14 LSB at coarse 0 is never clipped: fine reaches 1 at least");
        start(4'd0, 2 * 256, 6'd56, 3'd0, 8'd0);
        clear_slots();
        random_run(200, 10);
        expect_true(lowest_fine == 1 && highest_fine <= 34,
                    $sformatf("fine ranged %0d to %0d", lowest_fine, highest_fine));
        expect_true(integral_coarse == 4'd0 && integral == 14'(15 * 256),
                    $sformatf("coarse %0d integral %0d", integral_coarse, integral));
        end_case();

        begin_case("carry points move in by the proportional term");
        start(4'd6, 60 * 256 + 128, 6'd8, 3'd4, 8'd0);
        up = 1'b1;
        @(negedge clk);
        expect_true(integral_coarse == 4'd7 && integral == 14'(28 * 256 + 144),
                    $sformatf("coarse %0d integral %0d after an up decision at 60.5 with kp 2 LSB",
                              integral_coarse, integral));
        start(4'd6, 60 * 256 + 128, 6'd0, 3'd4, 8'd0);
        up = 1'b1;
        @(negedge clk);
        expect_true(integral_coarse == 4'd6 && integral == 14'(60 * 256 + 144),
                    $sformatf("coarse %0d integral %0d after an up decision at 60.5 with kp 0", integral_coarse, integral));
        start(4'd6, 2 * 256 + 128, 6'd8, 3'd4, 8'd0);
        up = 1'b0;
        @(negedge clk);
        expect_true(integral_coarse == 4'd5 && integral == 14'(34 * 256 + 112),
                    $sformatf("coarse %0d integral %0d after a down decision at 2.5 with kp 2 LSB",
                              integral_coarse, integral));
        end_case();

        begin_case("lock code near 62.3 below coarse 15 carries up, integral code continuous");
        start(4'd6, 61 * 256 + 240, 6'd1, 3'd4, 8'd0);
        previous_code = integral_code;
        up = 1'b1;
        @(negedge clk);
        expect_true(integral_coarse == 4'd7 && integral == 14'(30 * 256),
                    $sformatf("coarse %0d integral %0d after the carry", integral_coarse, integral));
        expect_true(integral_code == 10'(previous_code + 1), $sformatf("integral code %0d after %0d", integral_code, previous_code));
        clear_slots();
        @(posedge clk);
        @(posedge clk);
        expect_true(lowest_fine >= 29 && highest_fine <= 31, $sformatf("fine %0d to %0d after the carry", lowest_fine, highest_fine));
        end_case();

        begin_case("carry down below 1.25 borrows from coarse");
        start(4'd6, 256 + 72, 6'd1, 3'd4, 8'd0);
        up = 1'b0;
        @(negedge clk);
        expect_true(integral_coarse == 4'd5 && integral == 14'(33 * 256 + 56),
                    $sformatf("coarse %0d integral %0d after the borrow", integral_coarse, integral));
        end_case();

        begin_case("coarse saturates at 15 and at 0 and never wraps");
        start(4'd13, 40 * 256, 6'd2, 3'd0, 8'd0);
        up = 1'b1;
        repeat (120) @(negedge clk);
        expect_true(integral_coarse == 4'd15 && at_limit && integral == 14'(62 * 256 - 128 - 1),
                    $sformatf("coarse %0d integral %0d", integral_coarse, integral));
        start(4'd2, 20 * 256, 6'd2, 3'd0, 8'd0);
        up = 1'b0;
        repeat (120) @(negedge clk);
        expect_true(integral_coarse == 4'd0 && at_limit && integral == 14'(256 + 128),
                    $sformatf("coarse %0d integral %0d", integral_coarse, integral));
        expect_true(ref_errors == 0 && cnt_errors == 0, "model mismatch");
        end_case();

        begin_case("coarse reaches the count-clock output with its fine code");
        start(4'd6, 61 * 256 + 240, 6'd1, 3'd4, 8'd0);
        up = 1'b1;
        @(posedge clk);
        expect_true(coarse == 4'd6, "coarse output moved on the reference edge");
        @(posedge cnt) #1;
        expect_true(coarse == 4'd6 && fine > 6'd55, $sformatf("coarse %0d fine %0d on the first cnt edge", coarse, fine));
        @(posedge cnt) #1;
        expect_true(coarse == 4'd7 && fine < 6'd40, $sformatf("coarse %0d fine %0d on the second cnt edge", coarse, fine));
        end_case();

        // CARRY BLEND
        // After a carry the share of cnt slots on the code before it falls
        // by 2^-ramp a cycle: 7/8, 6/8 ... 1/8 of 4 slots with ramp 3 is
        // 14 slots over the 7 cycles after the carry edge. A gear with a ramp
        // carries 7 LSB further in, at 54.75 with kp 1/4 LSB.
        begin_case("a carry up with ramp 3 leaves 14 slots on the code before it, fine 32 higher, over 7 cycles");
        blended_carry(54 * 256 + 240, 1'b1, 7, 23 * 256, 54, 56);
        end_case();

        begin_case("a carry down with ramp 3 leaves 14 slots on the code before it, fine 32 lower, over 7 cycles");
        blended_carry(8 * 256 + 72, 1'b0, 5, 40 * 256 + 56, 7, 9);
        end_case();

        begin_case("a ramp field above 10 acts as 10: the blend falls by 1/1024 a cycle");
        start(4'd6, 54 * 256 + 240, 6'd1, 3'd4, 8'd0, 1'b0, 4'd13);
        up = 1'b1;
        @(negedge clk);
        expect_true(dut.blend == 10'd1023, $sformatf("blend %0d after the carry", dut.blend));
        alternate(100);
        expect_true(dut.blend == 10'd923, $sformatf("blend %0d 100 cycles later", dut.blend));
        end_case();

        begin_case("ramp 5 against the model, drifting decisions across carries both ways");
        drifting_run(6'd4, 3'd2, 1'b0, 4'd5, 400, 75, 600, 25);
        end_case();

        for (int n = 13; n <= 15; n++) begin
            begin_case($sformatf("ramp 5 against the model at N = %0d, drifting decisions across carries both ways", n));
            change_ratio(n);
            drifting_run(6'd4, 3'd2, 1'b0, 4'd5, 400, 75, 600, 25);
            end_case();
        end
        change_ratio(16);

        // TIME SHARE OF THE BLEND
        // At N = 15 the slots are 4, 4 and 7 DCO periods. With ramp 10 the
        // blend falls by 1/1024 a cycle and passes 2/3 and 1/3 slowly, where a
        // blender that counted slots would sit on one slot position for tens
        // of cycles. The time on the code before the carry stays within two of
        // the blender's largest debts, 7 DCO periods, of the blend's share.
        begin_case("at N = 15 the time on the code before a carry follows the blend within 7 DCO periods");
        change_ratio(15);
        start(4'd6, 54 * 256 + 240, 6'd1, 3'd4, 8'd0, 1'b0, 4'd10);
        ref_errors = 0;
        cnt_errors = 0;
        up = 1'b1;
        @(posedge clk);
        watch(6);
        @(posedge cnt);
        @(posedge cnt) #3;
        share_error = 0.0;
        share_worst = 0.0;
        timing = 1'b1;
        @(negedge clk);
        alternate(760);
        timing = 1'b0;
        expect_true(integral_coarse == 4'd7 && dut.blend < 10'd300, $sformatf("coarse %0d blend %0d at the end",
                                                                            integral_coarse, dut.blend));
        expect_true(share_worst <= 7.0 * PERIOD / 15.0,
                    $sformatf("time on the old code strayed %0.0f ps from the blend's share", share_worst));
        expect_true(ref_errors == 0 && cnt_errors == 0, "model mismatch");
        watch(-1);
        change_ratio(16);
        end_case();

        begin_case("coarse saturates inside the headroom in a gear with a ramp");
        start(4'd14, 40 * 256, 6'd2, 3'd0, 8'd0, 1'b0, 4'd4);
        up = 1'b1;
        repeat (120) @(negedge clk);
        expect_true(integral_coarse == 4'd15 && integral == 14'(55 * 256 - 128 - 1),
                    $sformatf("coarse %0d integral %0d", integral_coarse, integral));
        expect_true(ref_errors == 0 && cnt_errors == 0, "model mismatch");
        end_case();

        end_unknown_case();
        $display("DONE");
        $finish;
    end

    // WATCHDOG
    initial begin
        repeat (16000) @(posedge clk);
        $display("FAIL watchdog: testbench ran past 16000 cycles");
        $finish;
    end

endmodule
