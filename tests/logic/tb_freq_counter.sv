`timescale 1ps / 1fs

module tb_freq_counter;

    localparam realtime PERIOD = 3200.0;

    logic               clk = 1'b0;
    logic               rst = 1'b1;
    logic               cnt = 1'b0;
    logic               hold = 1'b0;
    logic               start = 1'b0;
    logic [1:0]         nsel = 2'd3;
    logic [9:0]         count;
    logic               count_valid;
    logic [9:0]         target;
    logic signed [10:0] count_error;
    logic               reset_seen = 1'b0;

    `include "check.svh"

    freq_counter dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN WATCH
    always @(posedge clk) begin
        if (rst) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown({count, count_valid, target, count_error}))
            unknown_errors++;
    end

    // CNT SOURCE
    // Edges per reference period and a fixed offset from the reference edge,
    // so that no cnt edge lands on a sampling edge.
    real  edges_per_period = 4.0;
    logic cnt_on = 1'b1;

    initial begin
        #(PERIOD / 7);
        forever begin
            #(PERIOD / edges_per_period / 2);
            cnt = cnt_on ? ~cnt : 1'b0;
        end
    end

    // WINDOW RECORD
    int windows;
    int last_valid_cycle;
    int cycle;
    int spacing_errors;
    logic [9:0] counts[$];

    always @(posedge clk) begin
        cycle++;
        #1;
        if (count_valid) begin
            if (windows > 0 && cycle - last_valid_cycle != 64)
                spacing_errors++;
            last_valid_cycle = cycle;
            windows++;
            counts.push_back(count);
        end
    end

    // The window opens on the edge after start is seen high.
    task automatic open_window();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic run_at(input int n, input real rate);
        @(negedge clk);
        rst = 1'b1;
        hold = 1'b1;
        nsel = 2'(n - 13);
        edges_per_period = rate;
        repeat (4) @(negedge clk);
        rst = 1'b0;
        hold = 1'b0;
        repeat (3) @(negedge clk);
        windows = 0;
        spacing_errors = 0;
        counts.delete();
        open_window();
        repeat (64 * 4 + 1) @(posedge clk);
    endtask

    // cnt runs only from edge s + first to edge s + last, s being the edge
    // that opens the window. A short burst after hold passes the release flops.
    task automatic gated_window(input int first, input int last, output int counted);
        @(negedge clk);
        rst = 1'b1;
        hold = 1'b1;
        cnt_on = 1'b0;
        edges_per_period = 4.0;
        repeat (4) @(negedge clk);
        rst = 1'b0;
        hold = 1'b0;
        counts.delete();
        for (int edge_index = -12; edge_index <= 66; edge_index++) begin
            @(posedge clk);
            if (edge_index == -12) cnt_on = 1'b1;
            if (edge_index == -10) cnt_on = 1'b0;
            if (edge_index == first) cnt_on = 1'b1;
            if (edge_index == last) cnt_on = 1'b0;
            @(negedge clk);
            start = edge_index == -1;
        end
        counted = counts.size() == 1 ? int'(counts[0]) : -1;
        cnt_on = 1'b1;
    endtask

    task automatic check_counts(input int expected, input string label);
        expect_true(windows == 4, $sformatf("%s: %0d windows in 257 cycles, expected 4", label, windows));
        expect_true(spacing_errors == 0, $sformatf("%s: windows not 64 cycles apart", label));
        foreach (counts[i])
            expect_true(counts[i] == 10'(expected), $sformatf("%s: window %0d counted %0d, expected %0d", label, i, counts[i], expected));
    endtask

    int counted;

    initial begin
        // LOCKED COUNTS
        begin_case("target and locked count at N = 13");
        run_at(13, 3.0);
        expect_true(target == 10'd192, $sformatf("target %0d, expected 192", target));
        check_counts(192, "N = 13");
        expect_true(count_error == 0, $sformatf("count error %0d", count_error));
        end_case();

        begin_case("target and locked count at N = 16");
        run_at(16, 4.0);
        expect_true(target == 10'd256, $sformatf("target %0d, expected 256", target));
        check_counts(256, "N = 16");
        expect_true(count_error == 0, $sformatf("count error %0d", count_error));
        end_case();

        begin_case("target at N = 14 and 15");
        nsel = 2'd1;
        #1 expect_true(target == 10'd192, $sformatf("target %0d at N = 14", target));
        nsel = 2'd2;
        #1 expect_true(target == 10'd192, $sformatf("target %0d at N = 15", target));
        end_case();

        // OFF-FREQUENCY SIGN
        begin_case("fast oscillator counts high at N = 16");
        run_at(16, 4.0 * 1.02);
        expect_true(count_error >= 5 && count_error <= 6, $sformatf("count error %0d for 2 percent fast, expected 5 or 6", count_error));
        end_case();

        begin_case("slow oscillator counts low at N = 13");
        run_at(13, 3.0 * 0.98);
        expect_true(count_error >= -4 && count_error <= -3, $sformatf("count error %0d for 2 percent slow, expected -3 or -4", count_error));
        end_case();

        // WINDOW POSITION
        begin_case("window opened on edge s counts the cnt edges from s - 2 to s + 62");
        gated_window(-2, 62, counted);
        expect_true(counted == 256 || counted == 255, $sformatf("counted %0d with cnt from s - 2 to s + 62, expected 256", counted));
        gated_window(0, 64, counted);
        expect_true(counted >= 247 && counted <= 249, $sformatf("counted %0d with cnt from s to s + 64, expected 248", counted));
        gated_window(-4, 60, counted);
        expect_true(counted >= 247 && counted <= 249, $sformatf("counted %0d with cnt from s - 4 to s + 60, expected 248", counted));
        end_case();

        begin_case("count is valid on the 64th edge after the window opens");
        run_at(16, 4.0);
        open_window();
        for (int i = 1; i <= 64; i++) begin
            @(posedge clk) #1;
            expect_true(count_valid == (i == 64), $sformatf("count_valid %0d on edge %0d after the window opened", count_valid, i));
        end
        end_case();

        begin_case("no window before start");
        @(negedge clk);
        rst = 1'b1;
        repeat (2) @(negedge clk);
        rst = 1'b0;
        windows = 0;
        repeat (200) @(posedge clk);
        expect_true(windows == 0, $sformatf("%0d windows without start", windows));
        end_case();

        end_unknown_case();
        $display("DONE");
        $finish;
    end

    // WATCHDOG
    initial begin
        repeat (5000) @(posedge clk);
        $display("FAIL watchdog: testbench ran past 5000 cycles");
        $finish;
    end

endmodule
