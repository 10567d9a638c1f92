`timescale 1ps / 1fs

module tb_regs;

    localparam realtime PERIOD = 3200.0;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'd0;
    logic [15:0] rdata;
    logic        restart;
    logic [1:0]  restart_mode;
    logic [1:0]  mode;
    logic        cal_enable;
    logic [4:0]  ratio;
    logic [5:0]  acquire_kp;
    logic [2:0]  acquire_ki_shift;
    logic [3:0]  track_kp;
    logic [2:0]  track_ki_shift;
    logic [11:0] acquire_length;
    logic [7:0]  shift_length;
    logic        acquire_late;
    logic [3:0]  carry_ramp;
    logic [1:0]  lock_window;
    logic [2:0]  lock_span;
    logic [2:0]  preset_band;
    logic [3:0]  preset_coarse;
    logic [5:0]  preset_integer;
    logic [7:0]  preset_fraction;
    logic [7:0]  preset_accumulator;
    logic [3:0]  cal_wait;
    logic [3:0]  cal_rounds;
    logic [2:0]  trim_write;
    logic [6:0]  trim90 = 7'd11;
    logic [6:0]  trim180 = 7'd22;
    logic [6:0]  trim270 = 7'd33;
    logic        locked = 1'b1;
    logic        out_of_range = 1'b0;
    logic        cal_done = 1'b1;
    logic        cal_fail_range = 1'b0;
    logic        cal_fail_rounds = 1'b1;
    logic        lock_lost = 1'b0;
    logic [3:0]  state = 4'd7;
    logic [3:0]  cal_round_count = 4'd5;
    logic [2:0]  band = 3'd6;
    logic [3:0]  coarse = 4'd9;
    logic [13:0] integral = 14'h1234;
    logic [9:0]  count = 10'd257;
    logic        reset_seen = 1'b0;

    `include "check.svh"

    regs dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN WATCH
    always @(posedge clk) begin
        if (rst) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown({rdata, restart, mode, cal_enable, ratio, acquire_kp, acquire_ki_shift, track_kp,
                                   track_ki_shift, acquire_length, shift_length, acquire_late, carry_ramp,
                                   lock_window, lock_span, preset_band}))
            unknown_errors++;
        if (reset_seen && unknown({preset_coarse, preset_integer, preset_fraction, preset_accumulator, cal_wait,
                                   cal_rounds, trim_write}))
            unknown_errors++;
    end

    task automatic write(input [3:0] where, input [15:0] value);
        @(negedge clk);
        we = 1'b1;
        addr = where;
        wdata = value;
        @(negedge clk);
        we = 1'b0;
    endtask

    // rdata shows the register one edge after addr is set.
    task automatic read(input [3:0] where, output [15:0] value);
        @(negedge clk);
        addr = where;
        @(posedge clk) #1;
        value = rdata;
    endtask

    logic [15:0] value;
    logic [15:0] resets [16];
    int restarts;

    always @(posedge clk)
        if (restart) restarts++;

    initial begin
        repeat (3) @(negedge clk);

        // RESET VALUES
        begin_case("reset values read back");
        rst = 1'b0;
        resets = '{16'h0004, 16'd16, 16'hc270, 16'd160, 16'h000a, 16'h1044, 16'h0000, 16'd11, 16'd22, 16'd33,
                   16'h00a4, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h1310};
        for (int a = 0; a < 16; a++) begin
            if (a >= 11 && a <= 14)
                continue;
            read(4'(a), value);
            expect_true(value == resets[a], $sformatf("address %0d reads %h, expected %h", a, value, resets[a]));
        end
        expect_true(mode == 2'd0 && cal_enable && ratio == 5'd16 && track_kp == 4'd1 && track_ki_shift == 3'd6
                    && acquire_kp == 6'd48 && acquire_ki_shift == 3'd1 && acquire_length == 12'd160
                    && shift_length == 8'd16 && acquire_late && carry_ramp == 4'd9, "reset fields");
        expect_true(lock_window == 2'd2 && lock_span == 3'd2 && preset_band == 3'd4 && preset_coarse == 4'd8
                    && preset_integer == 6'd32 && cal_wait == 4'd4 && cal_rounds == 4'd10, "reset fields");
        end_case();

        // WRITE AND READ
        begin_case("every writable field takes its bits");
        write(4'd2, 16'b101_1100_011_010110);
        expect_true(acquire_kp == 6'b010110 && acquire_ki_shift == 3'b011 && track_kp == 4'b1100
                    && track_ki_shift == 3'b101, "gears");
        write(4'd3, 16'hfabc);
        expect_true(acquire_length == 12'habc, "acquisition length");
        write(4'd15, 16'hfe5a);
        expect_true(shift_length == 8'h5a && !acquire_late && carry_ramp == 4'hf, "shift");
        read(4'd15, value);
        expect_true(value == 16'h1e5a, $sformatf("SHIFT reads %h", value));
        write(4'd15, 16'h01a5);
        expect_true(shift_length == 8'ha5 && acquire_late && carry_ramp == 4'd0, "shift");
        read(4'd15, value);
        expect_true(value == 16'h01a5, $sformatf("SHIFT reads %h", value));
        read(4'd2, value);
        expect_true(value == 16'b101_1100_011_010110, $sformatf("GEARS reads %h", value));
        write(4'd4, 16'hffff);
        expect_true(lock_window == 2'd3 && lock_span == 3'd7, "lock");
        write(4'd5, 16'b0001_0101_1010_1101);
        expect_true(preset_band == 3'b101 && preset_coarse == 4'b0101 && preset_integer == 6'b101011, "presets");
        write(4'd6, 16'h9a5c);
        expect_true(preset_fraction == 8'h5c && preset_accumulator == 8'h9a, "fraction and accumulator");
        write(4'd10, 16'h0073);
        expect_true(cal_wait == 4'd3 && cal_rounds == 4'd7, "calibration");
        read(4'd5, value);
        expect_true(value == 16'b0001_0101_1010_1101, $sformatf("PRESET reads %h", value));
        end_case();

        begin_case("status, codes, integral and count read back");
        read(4'd11, value);
        expect_true(value == {4'd5, 4'd7, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1},
                    $sformatf("STATUS reads %b", value));
        read(4'd12, value);
        expect_true(value == {3'd0, 6'h12, 4'd9, 3'd6}, $sformatf("CODES reads %h", value));
        read(4'd13, value);
        expect_true(value == 16'h1234, $sformatf("INTEGRAL reads %h", value));
        read(4'd14, value);
        expect_true(value == 16'd257, $sformatf("COUNT reads %0d", value));
        end_case();

        begin_case("read-only registers ignore writes");
        write(4'd11, 16'hffff);
        write(4'd13, 16'hffff);
        read(4'd13, value);
        expect_true(value == 16'h1234, "INTEGRAL took a write");
        expect_true(mode == 2'd0 && ratio == 5'd16, "a read-only write reached another field");
        end_case();

        // DIVIDE RATIO
        begin_case("N of 13 to 16 taken, 12, 17 and high bits refused and flagged");
        for (int n = 13; n <= 16; n++) begin
            write(4'd1, 16'(n));
            expect_true(ratio == 5'(n) && !dut.ratio_refused, $sformatf("N = %0d: ratio %0d", n, ratio));
        end
        write(4'd1, 16'd12);
        expect_true(ratio == 5'd16 && dut.ratio_refused, $sformatf("N = 12: ratio %0d refused %0d", ratio, dut.ratio_refused));
        read(4'd11, value);
        expect_true(value[2], "STATUS bit 2 not set after a refused N");
        write(4'd1, 16'd17);
        expect_true(ratio == 5'd16 && dut.ratio_refused, "N = 17 taken");
        write(4'd1, 16'h0020 | 16'd13);
        expect_true(ratio == 5'd16 && dut.ratio_refused, "N = 13 with bit 5 set taken");
        write(4'd1, 16'd0);
        expect_true(ratio == 5'd16 && dut.ratio_refused, "N = 0 taken");
        write(4'd1, 16'd14);
        expect_true(ratio == 5'd14 && !dut.ratio_refused, "legal N after a refusal");
        end_case();

        // CONTROL AND TRIMS
        begin_case("control write restarts once with the written mode");
        restarts = 0;
        @(negedge clk);
        we = 1'b1;
        addr = 4'd0;
        wdata = 16'h0001;
        #1 expect_true(restart && restart_mode == 2'd1, "no restart strobe during the write cycle");
        @(negedge clk);
        we = 1'b0;
        expect_true(restarts == 1 && mode == 2'd1 && !cal_enable, $sformatf("%0d restarts, mode %0d", restarts, mode));
        write(4'd0, 16'h0001);
        expect_true(restarts == 2, "a write of the same mode did not restart");
        end_case();

        begin_case("trim writes strobe their own trim");
        @(negedge clk);
        we = 1'b1;
        for (int a = 7; a <= 9; a++) begin
            addr = 4'(a);
            #1 expect_true(trim_write == 3'(1 << (a - 7)), $sformatf("address %0d strobes %b", a, trim_write));
        end
        addr = 4'd6;
        #1 expect_true(trim_write == 3'b000, "address 6 strobes a trim");
        we = 1'b0;
        addr = 4'd7;
        #1 expect_true(trim_write == 3'b000, "trim strobe without we");
        end_case();

        begin_case("writes ignored during reset");
        @(negedge clk);
        rst = 1'b1;
        we = 1'b1;
        addr = 4'd0;
        wdata = 16'h0002;
        #1 expect_true(!restart && trim_write == 3'b000, "strobe during reset");
        @(negedge clk);
        we = 1'b0;
        rst = 1'b0;
        expect_true(mode == 2'd0, "control taken during reset");
        end_case();

        end_unknown_case();
        $display("DONE");
        $finish;
    end

    // WATCHDOG
    initial begin
        repeat (1000) @(posedge clk);
        $display("FAIL watchdog: testbench ran past 1000 cycles");
        $finish;
    end

endmodule
