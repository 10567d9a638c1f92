`timescale 1ps / 1fs

module tb_quad_cal;

    localparam realtime PERIOD = 3200.0;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       start = 1'b0;
    logic       abort = 1'b0;
    logic       clear = 1'b0;
    logic       dec = 1'b0;
    logic [3:0] wait_cycles = 4'd4;
    logic [3:0] max_rounds = 4'd10;
    logic [2:0] write = 3'b000;
    logic [6:0] write_data = 7'd0;
    logic [6:0] trim90;
    logic [6:0] trim180;
    logic [6:0] trim270;
    logic [1:0] select;
    logic       chop;
    logic       busy;
    logic       done;
    logic       fail_range;
    logic       fail_rounds;
    logic [3:0] rounds;
    logic       reset_seen = 1'b0;

    `include "check.svh"

    quad_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN WATCH
    always @(posedge clk) begin
        if (rst) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown({trim90, trim180, trim270, select, chop, busy, done, fail_range, fail_rounds, rounds}))
            unknown_errors++;
    end

    // PHASE GENERATOR AND DETECTOR
    // Phase of ck90, ck180 and ck270 in degrees: its error plus (trim - 64)
    // steps. Select s compares interval s (ck_s to ck_s+1) with interval s+1,
    // and dec is high when the middle phase is late and chop is low. The
    // comparator adds its offset after the chop swap. A decision is right only
    // when select, chop and trims have been still for settle edges; otherwise
    // it is random, as an unsettled RC average would make it.
    real error90 = 0.0;
    real error180 = 0.0;
    real error270 = 0.0;
    real step = 0.45;
    real offset = 0.0;
    int  settle = 4;                            // edges from a change to a right decision
    int  seed = 5;
    int  still = 0;
    logic [23:0] inputs_before = '0;

    function automatic real interval(input int index);
        real p90, p180, p270;
        p90  = 90.0 + error90 + (int'(trim90) - 64) * step;
        p180 = 180.0 + error180 + (int'(trim180) - 64) * step;
        p270 = 270.0 + error270 + (int'(trim270) - 64) * step;
        case (index % 4)
            0: return p90;
            1: return p180 - p90;
            2: return p270 - p180;
            default: return 360.0 - p270;
        endcase
    endfunction

    always @(posedge clk) begin
        real difference;
        logic decision;
        if ({trim90, trim180, trim270, select, chop} === inputs_before)
            still++;
        else
            still = 0;
        inputs_before = {trim90, trim180, trim270, select, chop};
        difference = interval(select) - interval(select + 1);
        if (chop) difference = -difference;
        decision = difference + offset > 0.0;
        if (still + 1 < settle) begin
            decision = $urandom(seed) % 2;
            seed++;
        end
        dec <= #50 decision;
    end

    // TRIM SEQUENCE RECORD
    int selects [$];
    logic chops [$];

    always @(posedge clk) begin
        #1;
        if (busy && (selects.size() == 0 || selects[$] != select || chops[$] != chop)) begin
            selects.push_back(select);
            chops.push_back(chop);
        end
    end

    // NEIGHBOUR WATCH
    // Within a search, a trim other than the one under search moves by one
    // code at most, for the half-code trial.
    int excursions = 0;
    int half_moves = 0;
    logic [20:0] trims_before = '0;
    logic [1:0] select_before = '0;
    logic busy_before = 1'b0;

    always @(posedge clk) begin
        int now, earlier;
        #1;
        if (busy_before && busy && select == select_before) begin
            for (int k = 0; k < 3; k++) begin
                now = (k == 0) ? trim90 : (k == 1) ? trim180 : trim270;
                earlier = trims_before[7 * k +: 7];
                if (k != select && now != earlier) begin
                    if (now - earlier > 1 || earlier - now > 1)
                        excursions++;
                    else
                        half_moves++;
                end
            end
        end
        trims_before = {trim270, trim180, trim90};
        select_before = select;
        busy_before = busy;
    end

    task automatic calibrate(output int cycles);
        selects.delete();
        chops.delete();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 1;
        while (!done && cycles < 5000) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    function automatic real worst_phase();
        real worst = 0.0;
        real errors [3];
        errors[0] = error90 + (int'(trim90) - 64) * step;
        errors[1] = error180 + (int'(trim180) - 64) * step;
        errors[2] = error270 + (int'(trim270) - 64) * step;
        foreach (errors[k]) begin
            if (errors[k] > worst) worst = errors[k];
            if (-errors[k] > worst) worst = -errors[k];
        end
        return worst;
    endfunction

    function automatic real worst_balance();
        real worst = 0.0;
        for (int s = 0; s < 3; s++) begin
            real balance = interval(s) - interval(s + 1);
            if (balance < 0.0) balance = -balance;
            if (balance > worst) worst = balance;
        end
        return worst;
    endfunction

    task automatic set_trims(input [6:0] code);
        @(negedge clk);
        write = 3'b111;
        write_data = code;
        @(negedge clk);
        write = 3'b000;
    endtask

    int cycles;
    logic [6:0] clean90, clean180, clean270;

    // KNOWN ANSWERS
    // Errors of ck90, ck180 and ck270 in degrees and the offset in steps, and
    // the codes that nenfold/model/quad_cal.py gives for them.
    real known_errors [5][4] = '{'{-8.2, 11.0, -11.0, 0.3}, '{-9.7, -8.7, -6.8, -3.7}, '{4.7, 4.8, -4.2, -1.4},
                                 '{-3.7, -10.4, 9.5, 0.3}, '{-1.7, -2.0, -9.1, -1.4}};
    int  known_codes [5][3] = '{'{82, 40, 89}, '{86, 84, 79}, '{54, 54, 73}, '{72, 87, 43}, '{68, 69, 84}};

    initial begin
        repeat (2) @(negedge clk);
        rst = 1'b0;

        // ORDER AND TIMING
        begin_case("ck180, ck90 and ck270 in turn, chop low then high, 40 cycles a chop state and one to finish");
        error90 = 2.0;
        error180 = -3.0;
        error270 = 1.0;
        calibrate(cycles);
        expect_true(selects.size() >= 6, $sformatf("%0d select and chop states", selects.size()));
        if (selects.size() >= 6)
            expect_true(selects[0] == 1 && !chops[0] && selects[1] == 1 && chops[1] && selects[2] == 0 && !chops[2]
                        && selects[3] == 0 && chops[3] && selects[4] == 2 && !chops[4] && selects[5] == 2 && chops[5],
                        "order of select and chop");
        expect_true(cycles == rounds * 240 + 2, $sformatf("%0d cycles for %0d rounds, expected %0d", cycles, rounds, rounds * 240 + 2));
        expect_true(done && !fail_range && !fail_rounds && !busy, "flags after a good calibration");
        expect_true(select == 2'd0 && chop == 1'b0, "select and chop not idle after calibration");
        end_case();

        // RESIDUAL
        begin_case("errors of both signs trimmed within 1.5 codes of their true codes");
        expect_true(worst_phase() <= 1.5 * step, $sformatf("worst phase error %0.2f degrees", worst_phase()));
        error90 = -6.1;
        error180 = 4.2;
        error270 = -2.3;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(done && !fail_range && !fail_rounds, "calibration failed");
        expect_true(worst_phase() <= 1.5 * step, $sformatf("worst phase error %0.2f degrees", worst_phase()));
        clean90 = trim90;
        clean180 = trim180;
        clean270 = trim270;
        end_case();

        begin_case("the logic bench's errors with an offset of 4 steps end at 57, 69 and 61");
        error90 = 3.1;
        error180 = -2.2;
        error270 = 1.3;
        offset = 4.0 * step;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(done && !fail_range && !fail_rounds && rounds == 4'd5, $sformatf("done %0d fail %0d %0d after %0d rounds", done, fail_range, fail_rounds, rounds));
        expect_true(trim90 == 7'd57 && trim180 == 7'd69 && trim270 == 7'd61 && worst_phase() <= step,
                    $sformatf("codes %0d %0d %0d, worst phase error %0.2f degrees", trim90, trim180, trim270, worst_phase()));
        offset = 0.0;
        end_case();

        begin_case("five error sets end at the codes of the model's calibration");
        foreach (known_errors[k]) begin
            error90 = known_errors[k][0];
            error180 = known_errors[k][1];
            error270 = known_errors[k][2];
            offset = known_errors[k][3] * step;
            set_trims(7'd64);
            calibrate(cycles);
            expect_true(done && !fail_range && !fail_rounds && trim90 == known_codes[k][0] && trim180 == known_codes[k][1]
                        && trim270 == known_codes[k][2],
                        $sformatf("set %0d: codes %0d %0d %0d, expected %0d %0d %0d", k, trim90, trim180, trim270,
                                  known_codes[k][0], known_codes[k][1], known_codes[k][2]));
        end
        offset = 0.0;
        end_case();

        // CHOPPED OFFSET
        begin_case("an offset of a whole number of steps leaves the codes as without it");
        error90 = -6.1;
        error180 = 4.2;
        error270 = -2.3;
        offset = 4.0 * step;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(done && !fail_range && !fail_rounds, "calibration failed");
        expect_true(trim90 == clean90 && trim180 == clean180 && trim270 == clean270,
                    $sformatf("codes %0d %0d %0d with the offset, %0d %0d %0d without",
                              trim90, trim180, trim270, clean90, clean180, clean270));
        offset = 0.0;
        end_case();

        begin_case("each chop state alone is off by the offset");
        // One search of ck180 in each chop state with the comparator offset at
        // 4.2 steps, which moving the middle phase by 2.1 steps balances: 123
        // and 132 half codes, and a mean of 64.
        offset = 4.2 * step;
        error90 = 0.0;
        error180 = 0.0;
        error270 = 0.0;
        set_trims(7'd64);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (39) @(negedge clk);
        expect_true(dut.kept == 8'd123, $sformatf("chop low settles on %0d half codes, expected 123", dut.kept));
        repeat (40) @(negedge clk);
        expect_true(dut.kept == 8'd132, $sformatf("chop high settles on %0d half codes, expected 132", dut.kept));
        @(negedge clk);
        expect_true(trim180 == 7'd64, $sformatf("mean %0d, expected 64", trim180));
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        offset = 0.0;
        end_case();

        // HALF-CODE TRIAL
        begin_case("a neighbour at code 0 is raised with the trim under search");
        error90 = 2.0;
        error180 = -3.0;
        error270 = 1.0;
        set_trims(7'd64);
        @(negedge clk);
        write = 3'b001;
        write_data = 7'd0;
        @(negedge clk);
        write = 3'b000;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!(busy && dut.bit_index == 3'd0)) @(negedge clk);
        expect_true(trim90 == 7'd1 && trim180 == dut.result[7:1] + 7'd1,
                    $sformatf("ck90 %0d, ck180 %0d with %0d half codes decided", trim90, trim180, dut.result));
        while (!done) @(negedge clk);
        expect_true(!fail_range && !fail_rounds && worst_phase() <= 1.5 * step,
                    $sformatf("fail %0d %0d, worst phase error %0.2f degrees", fail_range, fail_rounds, worst_phase()));
        end_case();

        begin_case("abort in a half-code trial restores the neighbour");
        set_trims(7'd50);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!(busy && dut.bit_index == 3'd0)) @(negedge clk);
        expect_true(trim90 == 7'd49, $sformatf("ck90 %0d in ck180's half-code trial", trim90));
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        expect_true(!busy && trim180 == 7'd50 && trim90 == 7'd50 && trim270 == 7'd50,
                    $sformatf("busy %0d trims %0d %0d %0d", busy, trim90, trim180, trim270));
        end_case();

        // DECISION WAIT
        begin_case("decision wait field sets the cycles a trial takes");
        error90 = 2.0;
        error180 = -3.0;
        error270 = 1.0;
        wait_cycles = 4'd6;
        settle = 6;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(cycles == rounds * 336 + 2, $sformatf("%0d cycles for %0d rounds at wait 6", cycles, rounds));
        expect_true(done && !fail_range && !fail_rounds && worst_phase() <= 1.5 * step,
                    $sformatf("wait 6: phase error %0.2f", worst_phase()));
        end_case();

        begin_case("a wait shorter than the detector settle gives a wrong result");
        wait_cycles = 4'd2;
        settle = 6;
        error90 = 5.0;
        error180 = -5.0;
        error270 = 5.0;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(fail_range || fail_rounds || worst_phase() > 3.0 * step,
                    $sformatf("wait 2 against a settle of 6 still trimmed to %0.2f", worst_phase()));
        wait_cycles = 4'd4;
        settle = 4;
        end_case();

        // FAILURES
        begin_case("a phase error beyond the trim range fails on the range end");
        max_rounds = 4'd15;
        error90 = 40.0;
        error180 = 0.0;
        error270 = 0.0;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(done && fail_range && !busy, $sformatf("done %0d fail_range %0d after %0d rounds", done, fail_range, rounds));
        max_rounds = 4'd10;
        end_case();

        begin_case("detector stuck low fails on the range end");
        error90 = 0.0;
        force dec = 1'b0;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(done && fail_range, $sformatf("done %0d fail_range %0d", done, fail_range));
        release dec;
        end_case();

        begin_case("an offset that pins one chop state at a range end fails on the range");
        // ck270's true code is 126, and chop high adds two codes to its crossing.
        error90 = 0.0;
        error180 = 0.0;
        error270 = -27.9;
        offset = 4.0 * step;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(done && fail_range && !fail_rounds, $sformatf("done %0d fail_range %0d fail_rounds %0d", done, fail_range, fail_rounds));
        offset = 0.0;
        end_case();

        begin_case("codes still moving at the round limit fail");
        error90 = 6.0;
        error180 = -6.0;
        error270 = 6.0;
        max_rounds = 4'd2;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(done && fail_rounds && !fail_range && rounds == 4'd2, $sformatf("fail_rounds %0d after %0d rounds", fail_rounds, rounds));
        max_rounds = 4'd10;
        end_case();

        begin_case("alternating errors of 9 degrees at 0.24 degrees a step converge within the round limit");
        step = 0.24;
        error90 = 9.0;
        error180 = -9.0;
        error270 = 9.0;
        set_trims(7'd64);
        calibrate(cycles);
        expect_true(done && !fail_range && !fail_rounds && worst_phase() <= 1.5 * step,
                    $sformatf("rounds %0d fail %0d %0d phase error %0.2f", rounds, fail_range, fail_rounds, worst_phase()));
        step = 0.45;
        end_case();

        // ABORT AND REGISTER WRITES
        begin_case("abort returns the trim under search to its code");
        error90 = 2.0;
        error180 = -3.0;
        error270 = 1.0;
        set_trims(7'd50);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (20) @(negedge clk);
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        expect_true(!busy && trim180 == 7'd50 && trim90 == 7'd50 && trim270 == 7'd50,
                    $sformatf("busy %0d trims %0d %0d %0d", busy, trim90, trim180, trim270));
        end_case();

        begin_case("trim writes taken when idle and ignored while busy");
        @(negedge clk);
        write = 3'b010;
        write_data = 7'd17;
        @(negedge clk);
        write = 3'b000;
        expect_true(trim180 == 7'd17 && trim90 == 7'd50, $sformatf("trims %0d %0d", trim90, trim180));
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (40) @(negedge clk);
        write = 3'b001;
        write_data = 7'd3;
        @(negedge clk);
        write = 3'b000;
        expect_true(trim90 != 7'd3, "trim write taken during a calibration");
        end_case();

        begin_case("neighbours moved by one code at most within a search");
        expect_true(excursions == 0 && half_moves > 0, $sformatf("%0d larger moves, %0d half-code moves", excursions, half_moves));
        end_case();

        end_unknown_case();
        $display("DONE");
        $finish;
    end

    // WATCHDOG
    initial begin
        repeat (40000) @(posedge clk);
        $display("FAIL watchdog: testbench ran past 40000 cycles");
        $finish;
    end

endmodule
