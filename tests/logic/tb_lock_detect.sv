`timescale 1ps / 1fs

module tb_lock_detect;

    localparam realtime PERIOD = 3200.0;

    logic               clk = 1'b0;
    logic               rst = 1'b1;
    logic [9:0]         integral = 10'd300;
    logic               at_limit = 1'b0;
    logic               count_valid = 1'b0;
    logic signed [10:0] count_error = '0;
    logic               locked;
    logic               reset_seen = 1'b0;

    `include "check.svh"

    lock_detect dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN WATCH
    always @(posedge clk) begin
        if (rst) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown(locked))
            unknown_errors++;
    end

    // LOOP STIMULUS
    // The integral dithers one LSB about its centre and a count arrives every
    // 64 cycles with the window error of the chosen loop.
    int          centre = 300;
    int          window_error = 0;
    int          cycle = 0;

    always @(negedge clk) begin
        cycle++;
        integral    <= 10'(centre + ((cycle % 3 == 0) ? 1 : (cycle % 3 == 1) ? 0 : -1));
        count_valid <= (cycle % 64 == 0);
        count_error <= 11'(window_error);
    end

    task automatic restart();
        @(negedge clk);
        rst = 1'b1;
        repeat (2) @(negedge clk);
        rst = 1'b0;
    endtask

    // Cycles until the flag rises, or -1 within the limit.
    task automatic wait_level(input logic level, input int limit, output int cycles);
        cycles = -1;
        for (int i = 1; i <= limit; i++) begin
            @(posedge clk) #1;
            if (locked === level) begin
                cycles = i;
                break;
            end
        end
    endtask

    int cycles;
    int drops;

    initial begin
        // STEADY LOOP
        begin_case("lock asserts on a steady loop");
        centre = 300;
        at_limit = 1'b0;
        window_error = 0;
        restart();
        wait_level(1'b1, 200, cycles);
        expect_true(cycles >= 64 && cycles <= 130, $sformatf("lock after %0d cycles, expected 64 to 130", cycles));
        drops = 0;
        repeat (400) begin
            @(posedge clk) #1;
            if (locked !== 1'b1) drops++;
        end
        expect_true(drops == 0, $sformatf("lock dropped on %0d cycles of a steady loop", drops));
        end_case();

        begin_case("no lock while the integral wanders");
        restart();
        for (int i = 0; i < 300; i++) begin
            @(negedge clk);
            centre = 300 + ((i / 20) % 2) * 6;
            @(posedge clk) #1;
            expect_true(locked === 1'b0, "locked with the integral moving 6 LSB every 20 cycles");
        end
        centre = 300;
        end_case();

        // SATURATED SLIPPING LOOP
        begin_case("no lock on a saturated slipping loop");
        centre = 15 * 32 + 62;
        at_limit = 1'b1;
        window_error = -3;
        restart();
        wait_level(1'b1, 600, cycles);
        expect_true(cycles == -1, $sformatf("lock asserted after %0d cycles with coarse pinned", cycles));
        end_case();

        begin_case("no lock at a limit with a good count");
        window_error = 0;
        restart();
        wait_level(1'b1, 600, cycles);
        expect_true(cycles == -1, $sformatf("lock asserted after %0d cycles with coarse pinned", cycles));
        end_case();

        begin_case("lock drops when the loop saturates and slips");
        centre = 300;
        at_limit = 1'b0;
        window_error = 0;
        restart();
        wait_level(1'b1, 200, cycles);
        expect_true(cycles > 0, "no lock before the slip");
        @(negedge clk);
        centre = 15 * 32 + 62;
        at_limit = 1'b1;
        window_error = -3;
        wait_level(1'b0, 70, cycles);
        expect_true(cycles > 0, "lock held through a saturated, slipping window");
        wait_level(1'b1, 500, cycles);
        expect_true(cycles == -1, $sformatf("lock came back after %0d cycles while still saturated", cycles));
        end_case();

        begin_case("lock drops on a code held at its limit for a window");
        centre = 300;
        at_limit = 1'b0;
        window_error = 0;
        restart();
        wait_level(1'b1, 200, cycles);
        expect_true(cycles > 0, "no lock before the limit");
        @(negedge clk);
        at_limit = 1'b1;
        wait_level(1'b0, 70, cycles);
        expect_true(cycles >= 60 && cycles <= 67, $sformatf("lock dropped %0d cycles into the limit, expected about 64", cycles));
        end_case();

        begin_case("lock drops when the summed count error leaves 2");
        centre = 300;
        at_limit = 1'b0;
        window_error = 0;
        restart();
        wait_level(1'b1, 200, cycles);
        expect_true(cycles > 0, "no lock before the slip");
        @(negedge clk);
        window_error = -1;
        wait_level(1'b0, 64 * 4, cycles);
        expect_true(cycles > 128 && cycles <= 192, $sformatf("lock dropped after %0d cycles, expected in the third window", cycles));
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
