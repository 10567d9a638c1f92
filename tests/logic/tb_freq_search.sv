`timescale 1ps / 1fs

module tb_freq_search;

    localparam realtime PERIOD = 3200.0;
    localparam int TARGET = 256;

    logic               clk = 1'b0;
    logic               rst = 1'b1;
    logic               start = 1'b0;
    logic               abort = 1'b0;
    logic               count_valid = 1'b0;
    logic signed [10:0] count_error = '0;
    logic               count_start;
    logic [2:0]         band_next;
    logic [3:0]         coarse_next;
    logic               searching_coarse;
    logic               done;
    logic               band_pinned;
    logic               coarse_pinned;
    logic               reset_seen = 1'b0;

    `include "check.svh"

    freq_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN WATCH
    always @(posedge clk) begin
        if (rst) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown({count_start, band_next, coarse_next, searching_coarse, done, band_pinned, coarse_pinned}))
            unknown_errors++;
    end

    // OSCILLATOR AND COUNTER
    // The codes are registered as the filter loads them. A window opened on
    // edge s covers the codes held from edge s - 2 to edge s + 62, and its
    // count is seen on edge s + 65. Counts per window: scale * 1.13^(band - 4)
    // * (1 + 0.015 (coarse - 8)), rounded.
    real  scale = 256.0;
    logic [2:0] band = 3'd4;
    logic [3:0] coarse = 4'd8;
    int   edge_number = 0;
    int   last_change = -100;
    int   window_start = -1;
    int   unsettled = 0;
    int   steps = 0;
    int   start_edges [$];

    function automatic int counts_at(input int b, input int c);
        return $rtoi(scale * (1.13 ** (b - 4)) * (1.0 + 0.015 * (c - 8)) + 0.5);
    endfunction

    always @(posedge clk) begin
        edge_number++;
        if (band_next !== band || coarse_next !== coarse)
            last_change = edge_number;
        band   <= band_next;
        coarse <= coarse_next;
        count_valid <= 1'b0;
        if (count_start) begin
            window_start = edge_number;
            start_edges.push_back(edge_number);
            if (last_change > edge_number - 3)
                unsettled++;
        end
        if (window_start >= 0 && edge_number == window_start + 64) begin
            if (last_change > window_start - 2)
                unsettled++;
            count_valid <= 1'b1;
            count_error <= 11'(counts_at(band, coarse) - TARGET);
            window_start = -1;
            steps++;
        end
    end

    // EXPECTED RESULT
    // The largest code at or below target and the one above it, closer one
    // kept, ties to the lower; pinned when one of them does not exist.
    task automatic expected_search(output int b, output int c, output logic b_pinned, output logic c_pinned);
        int lower;
        lower = -1;
        for (int k = 0; k < 8; k++)
            if (counts_at(k, 8) <= TARGET) lower = k;
        if (lower < 0) begin
            b = 0;
            b_pinned = 1'b1;
        end else if (lower == 7) begin
            b = 7;
            b_pinned = 1'b1;
        end else begin
            b = (counts_at(lower + 1, 8) - TARGET < TARGET - counts_at(lower, 8)) ? lower + 1 : lower;
            b_pinned = 1'b0;
        end
        lower = -1;
        for (int k = 0; k < 16; k++)
            if (counts_at(b, k) <= TARGET) lower = k;
        if (lower < 0) begin
            c = 0;
            c_pinned = 1'b1;
        end else if (lower == 15) begin
            c = 15;
            c_pinned = 1'b1;
        end else begin
            c = (counts_at(b, lower + 1) - TARGET < TARGET - counts_at(b, lower)) ? lower + 1 : lower;
            c_pinned = 1'b0;
        end
    endtask

    int   done_edge;
    int   start_edge;

    task automatic search(input real oscillator_scale);
        @(negedge clk);
        scale = oscillator_scale;
        start = 1'b1;
        start_edge = edge_number + 1;
        unsettled = 0;
        steps = 0;
        start_edges.delete();
        @(negedge clk);
        start = 1'b0;
        done_edge = -1;
        for (int i = 0; i < 700; i++) begin
            @(posedge clk);
            if (done) done_edge = edge_number;
            if (done_edge >= 0) break;
        end
        @(negedge clk);
    endtask

    task automatic check_result(input string label);
        int b, c;
        logic b_pinned, c_pinned;
        expected_search(b, c, b_pinned, c_pinned);
        expect_true(band == 3'(b) && coarse == 4'(c),
                    $sformatf("%s: band %0d coarse %0d, expected %0d and %0d", label, band, coarse, b, c));
        expect_true(band_pinned == b_pinned && coarse_pinned == c_pinned,
                    $sformatf("%s: pinned %0d %0d, expected %0d %0d", label, band_pinned, coarse_pinned, b_pinned, c_pinned));
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst = 1'b0;

        // TIMING
        begin_case("seven steps of 68 cycles, windows opened three edges after each code change");
        search(250.0);
        expect_true(done_edge - start_edge == 7 * 68,
                    $sformatf("done %0d edges after start, expected %0d", done_edge - start_edge, 7 * 68));
        expect_true(steps == 7, $sformatf("%0d count windows", steps));
        expect_true(unsettled == 0, $sformatf("%0d windows overlapped a code change", unsettled));
        foreach (start_edges[i])
            expect_true(start_edges[i] == start_edge + 3 + 68 * i,
                        $sformatf("window %0d opened on edge %0d, expected %0d", i, start_edges[i] - start_edge, 3 + 68 * i));
        end_case();

        // RESULTS
        begin_case("closer neighbour kept over a sweep of oscillator speeds");
        for (int i = 0; i < 40; i++) begin
            search(140.0 + 7.3 * i);
            check_result($sformatf("scale %0.1f", scale));
        end
        end_case();

        begin_case("target between band 0 and band 1 measures band 0 in an eighth step");
        search(256.0 * (1.13 ** 3) * 1.01);
        check_result("near band 0");
        expect_true(band == 3'd1 && !band_pinned && steps == 8, $sformatf("band %0d pinned %0d in %0d steps", band, band_pinned, steps));
        search(256.0 * (1.13 ** 4) * 0.99);
        check_result("just above band 0");
        expect_true(band == 3'd0 && !band_pinned, $sformatf("band %0d pinned %0d", band, band_pinned));
        end_case();

        begin_case("band 7 kept as the closer neighbour is not pinned");
        // band 6 at 256 / 1.13^2 * 1.13^2 ... a scale that puts 256 just below band 7
        search(256.0 / (1.13 ** 3) * 1.02);
        check_result("near band 7");
        expect_true(band == 3'd7 && !band_pinned, $sformatf("band %0d pinned %0d", band, band_pinned));
        end_case();

        begin_case("oscillator too slow pins band 7 and coarse 15");
        search(120.0);
        expect_true(band == 3'd7 && coarse == 4'd15 && band_pinned && coarse_pinned,
                    $sformatf("band %0d coarse %0d pinned %0d %0d", band, coarse, band_pinned, coarse_pinned));
        end_case();

        begin_case("oscillator too fast pins band 0 and coarse 0");
        search(600.0);
        expect_true(band == 3'd0 && coarse == 4'd0 && band_pinned && coarse_pinned,
                    $sformatf("band %0d coarse %0d pinned %0d %0d", band, coarse, band_pinned, coarse_pinned));
        expect_true(done_edge - start_edge == 9 * 68, $sformatf("done %0d edges after start, expected %0d", done_edge - start_edge, 9 * 68));
        end_case();

        begin_case("a new search clears the pinned flags");
        search(256.0);
        expect_true(!band_pinned && !coarse_pinned, $sformatf("pinned %0d %0d", band_pinned, coarse_pinned));
        end_case();

        begin_case("abort stops the search");
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (100) @(negedge clk);
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        steps = 0;
        repeat (600) begin
            @(posedge clk) #1;
            expect_true(!done && !count_start, "search went on after abort");
        end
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
