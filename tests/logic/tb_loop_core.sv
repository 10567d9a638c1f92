`timescale 1ps / 1fs

module tb_loop_core;

    localparam realtime PERIOD = 3200.0;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        up = 1'b0;
    logic        cnt = 1'b0;
    logic [2:0]  band_preset = 3'd4;
    logic [3:0]  coarse_preset = 4'd8;
    logic [5:0]  fine_preset = 6'd30;
    logic [1:0]  nsel = 2'd3;
    logic [17:0] dout;
    logic        reset_seen = 1'b0;

    logic        locked;
    logic [5:0]  fine;
    logic [3:0]  coarse;
    logic [6:0]  band_thermometer;

    `include "check.svh"

    loop_core dut (
        .din({nsel, fine_preset, coarse_preset, band_preset, cnt, up, rst, clk}),
        .dout
    );

    assign {locked, fine, coarse, band_thermometer} = dout;

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        #(PERIOD / 7);
        forever #(PERIOD / 8) cnt = ~cnt;
    end

    // UNKNOWN WATCH
    always @(posedge clk) begin
        if (rst) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown(dout))
            unknown_errors++;
    end

    task automatic restart(input [2:0] band, input [1:0] n_minus_13);
        @(negedge clk);
        rst = 1'b1;
        band_preset = band;
        nsel = n_minus_13;
        repeat (4) @(negedge clk);
    endtask

    // Dithering decisions hold the integral still, as a locked loop does.
    task automatic run_dither(input int cycles, output int lock_cycle);
        lock_cycle = -1;
        rst = 1'b0;
        for (int i = 1; i <= cycles; i++) begin
            up = (i % 2 == 0);
            @(posedge clk) #1;
            if (lock_cycle < 0 && locked === 1'b1)
                lock_cycle = i;
            @(negedge clk);
        end
    endtask

    int lock_cycle;

    initial begin
        // PACKING AND PRESETS
        begin_case("presets reach dout in reset");
        restart(3'd4, 2'd3);
        expect_true(fine == 6'd30 && coarse == 4'd8 && locked == 1'b0,
                    $sformatf("fine %0d coarse %0d locked %0d", fine, coarse, locked));
        end_case();

        begin_case("band thermometer");
        for (int b = 0; b < 8; b++) begin
            restart(3'(b), 2'd3);
            expect_true(band_thermometer == 7'((1 << b) - 1),
                        $sformatf("band %0d gave %b", b, band_thermometer));
        end
        end_case();

        // CLOSED DITHER
        begin_case("lock on a dithering loop at N = 16");
        restart(3'd4, 2'd3);
        run_dither(200, lock_cycle);
        expect_true(lock_cycle >= 64 && lock_cycle <= 80, $sformatf("lock at cycle %0d, expected 64 to 80", lock_cycle));
        expect_true(locked === 1'b1, "lock not held to the end");
        end_case();

        begin_case("no lock with an N = 16 count at N = 13");
        restart(3'd4, 2'd0);
        run_dither(200, lock_cycle);
        expect_true(lock_cycle == -1, $sformatf("lock at cycle %0d with a count 64 high", lock_cycle));
        end_case();

        end_unknown_case();
        $display("DONE");
        $finish;
    end

    // WATCHDOG
    initial begin
        repeat (2000) @(posedge clk);
        $display("FAIL watchdog: testbench ran past 2000 cycles");
        $finish;
    end

endmodule
