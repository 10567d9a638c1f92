`timescale 1ps / 1fs

module tb_lock_detect;

    localparam realtime PERIOD = 3200.0;

    logic               clk = 1'b0;
    logic               rst = 1'b1;
    logic               enable = 1'b0;
    logic [1:0]         window = 2'd2;
    logic [2:0]         integral_span = 3'd2;
    logic [9:0]         integral = 10'd300;
    logic               up = 1'b0;
    logic               at_limit = 1'b0;
    logic               count_valid = 1'b0;
    logic signed [10:0] count_error = '0;
    logic               locked;
    logic               lost;
    logic               reset_seen = 1'b0;

    `include "check.svh"

    lock_detect dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN WATCH
    always @(posedge clk) begin
        if (rst) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown({locked, lost}))
            unknown_errors++;
    end

    // STIMULUS
    // Inputs change on the falling edge. Sample k is the one taken on the k-th
    // rising edge after enable rises (k = 0 is the first). The integral and
    // decision patterns repeat every 64 samples.
    int sample = 0;
    int integral_pattern = 0;                   // 0 steady dither, 1 one sample at +2, 2 one at +3,
                                                // 3 one at -3, 4 one at -2, 5 half at +2 half at -2
    int decision_pattern = 0;                   // 0 alternate, 1 one down at the start of each part,
                                                // 2 no down in samples 16 to 31, 3 no up in samples 48 to 63
    int count_at = 10;                          // sample of the first count, then every 64
    int count_value = 0;
    int limit_from = -1;                        // at_limit high from this sample
    int limit_to = -1;                          // and low again from this one
    logic alternate = 1'b0;                     // counts alternate between +count_value and -count_value

    function automatic int integral_at(input int k);
        int phase;
        phase = k % 64;
        case (integral_pattern)
            1: return phase == 40 ? 302 : 300;
            2: return phase == 40 ? 303 : 300;
            3: return phase == 40 ? 297 : 300;
            4: return phase == 40 ? 298 : 300;
            5: return (phase % 2 == 0) ? 302 : 298;
            default: return 300 + (phase % 3) - 1;
        endcase
    endfunction

    function automatic logic decision_at(input int k);
        int phase;
        phase = k % 64;
        case (decision_pattern)
            1: return phase % 16 != 0;
            2: return (phase >= 16 && phase < 32) ? 1'b1 : phase % 2 == 0;
            3: return (phase >= 48) ? 1'b0 : phase % 2 == 0;
            default: return phase % 2 == 0;
        endcase
    endfunction

    always @(negedge clk) begin
        if (enable) begin
            integral    <= 10'(integral_at(sample));
            up          <= decision_at(sample);
            at_limit    <= sample >= limit_from && limit_from >= 0 && (limit_to < 0 || sample < limit_to);
            count_valid <= sample >= count_at && (sample - count_at) % 64 == 0;
            count_error <= 11'((alternate && ((sample - count_at) / 64) % 2 == 1) ? -count_value : count_value);
        end
    end

    always @(posedge clk)
        if (enable) sample <= sample + 1;

    // Restarts the detector and returns once sample 0 is set up.
    task automatic restart();
        @(negedge clk);
        rst = 1'b1;
        enable = 1'b0;
        repeat (2) @(negedge clk);
        rst = 1'b0;
        enable = 1'b1;
        sample = 0;
        integral    = 10'(integral_at(0));
        up          = decision_at(0);
        at_limit    = limit_from == 0;
        count_valid = count_at == 0;
        count_error = 11'(count_value);
    endtask

    // Sample index after which locked first reads the level, or -1.
    task automatic wait_level(input logic level, input int limit, output int found);
        found = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk) #1;
            if (locked === level) begin
                found = sample - 1;
                break;
            end
        end
    endtask

    task automatic defaults();
        window = 2'd2;
        integral_span = 3'd2;
        integral_pattern = 0;
        decision_pattern = 0;
        count_at = 10;
        count_value = 0;
        limit_from = -1;
        limit_to = -1;
        alternate = 1'b0;
    endtask

    int found;
    int drops;

    initial begin
        // WINDOW LENGTH
        begin_case("lock asserts on the edge after the 64th sample of a steady loop");
        defaults();
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 64, $sformatf("lock after sample %0d, expected 64", found));
        drops = 0;
        repeat (300) begin
            @(posedge clk) #1;
            if (locked !== 1'b1) drops++;
        end
        expect_true(drops == 0, $sformatf("lock dropped on %0d cycles of a steady loop", drops));
        end_case();

        begin_case("window field sets 32 and 128 cycles");
        defaults();
        window = 2'd1;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 32, $sformatf("window 1: lock after sample %0d, expected 32", found));
        window = 2'd3;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 128, $sformatf("window 3: lock after sample %0d, expected 128", found));
        end_case();

        // INTEGRAL SPAN
        begin_case("one sample 2 above the rest locks, one 3 above does not");
        defaults();
        integral_pattern = 1;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 64, $sformatf("+2: lock after sample %0d, expected 64", found));
        integral_pattern = 2;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == -1, $sformatf("+3: lock after sample %0d", found));
        end_case();

        begin_case("one sample 2 below the rest locks, one 3 below does not");
        defaults();
        integral_pattern = 4;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 64, $sformatf("-2: lock after sample %0d, expected 64", found));
        integral_pattern = 3;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == -1, $sformatf("-3: lock after sample %0d", found));
        end_case();

        begin_case("max and min exactly 2 from the mean lock");
        defaults();
        integral_pattern = 5;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 64, $sformatf("lock after sample %0d, expected 64", found));
        end_case();

        begin_case("span field 3 accepts one sample 3 above");
        defaults();
        integral_pattern = 2;
        integral_span = 3'd3;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 64, $sformatf("lock after sample %0d, expected 64", found));
        end_case();

        // DECISION SIGNS
        begin_case("one down decision at the start of every 16-cycle part locks");
        defaults();
        decision_pattern = 1;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 64, $sformatf("lock after sample %0d, expected 64", found));
        end_case();

        begin_case("a part without a down decision blocks lock");
        defaults();
        decision_pattern = 2;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == -1, $sformatf("lock after sample %0d", found));
        end_case();

        begin_case("a part without an up decision blocks lock");
        defaults();
        decision_pattern = 3;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == -1, $sformatf("lock after sample %0d", found));
        end_case();

        // CODE LIMIT AND COUNT
        begin_case("one cycle at a code limit fails its window");
        defaults();
        limit_from = 20;
        limit_to = 21;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 128, $sformatf("lock after sample %0d, expected 128", found));
        end_case();

        begin_case("count error of 1 locks, 2 does not, either sign");
        defaults();
        count_value = 1;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 64, $sformatf("+1: lock after sample %0d", found));
        count_value = -1;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 64, $sformatf("-1: lock after sample %0d", found));
        count_value = 2;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == -1, $sformatf("+2: lock after sample %0d", found));
        count_value = -2;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == -1, $sformatf("-2: lock after sample %0d", found));
        end_case();

        begin_case("lock waits for a count after the window");
        defaults();
        count_at = 100;
        restart();
        wait_level(1'b1, 300, found);
        expect_true(found == 101, $sformatf("lock after sample %0d, expected 101", found));
        end_case();

        // LOSS OF LOCK
        begin_case("63 cycles at a limit hold lock, the 64th drops it on its own edge");
        defaults();
        limit_from = 200;
        limit_to = 263;
        restart();
        wait_level(1'b1, 300, found);
        wait_level(1'b0, 200, found);
        expect_true(found == -1, $sformatf("lock dropped after sample %0d", found));
        defaults();
        limit_from = 200;
        restart();
        wait_level(1'b1, 300, found);
        wait_level(1'b0, 200, found);
        expect_true(found == 263, $sformatf("lock dropped after sample %0d, expected 263", found));
        end_case();

        begin_case("summed count error of 2 holds lock, 3 drops it on the third count");
        defaults();
        restart();
        wait_level(1'b1, 300, found);
        count_value = 1;
        // counts at samples 74, 138 and 202 after lock on 64
        wait_level(1'b0, 200, found);
        expect_true(found == 202, $sformatf("lock dropped after sample %0d, expected 202", found));
        defaults();
        restart();
        wait_level(1'b1, 300, found);
        count_value = 2;
        alternate = 1'b1;
        wait_level(1'b0, 300, found);
        expect_true(found == -1, $sformatf("alternating +2 and -2 dropped lock after sample %0d", found));
        end_case();

        begin_case("a slipped reference period drops lock at once");
        defaults();
        restart();
        wait_level(1'b1, 300, found);
        count_value = -4;
        wait_level(1'b0, 100, found);
        expect_true(found == 74, $sformatf("lock dropped after sample %0d, expected 74", found));
        end_case();

        begin_case("after a loss lock needs a whole window and a fresh count");
        count_value = 0;
        wait_level(1'b1, 300, found);
        expect_true(found == 139, $sformatf("lock returned after sample %0d, expected 139", found));
        expect_true(lost === 1'b0, "lost still high");
        end_case();

        begin_case("enable low clears lock");
        defaults();
        restart();
        wait_level(1'b1, 300, found);
        @(negedge clk);
        enable = 1'b0;
        @(posedge clk) #1;
        expect_true(locked === 1'b0, "lock held with enable low");
        end_case();

        end_unknown_case();
        $display("DONE");
        $finish;
    end

    // WATCHDOG
    initial begin
        repeat (12000) @(posedge clk);
        $display("FAIL watchdog: testbench ran past 12000 cycles");
        $finish;
    end

endmodule
