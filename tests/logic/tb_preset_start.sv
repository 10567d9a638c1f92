`timescale 1ps / 1fs

module tb_preset_start;

    localparam realtime PERIOD = 3200.0;

    // PORTS
    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        up = 1'b1;
    logic        cnt = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'd0;
    logic [25:0] dout;
    logic [20:0] dtrim;
    logic [19:0] dstat;

    `include "check.svh"

    nenfold_logic dut (.din({wdata, addr, we, 1'b0, cnt, up, rst, clk}), .dout, .dtrim, .dstat);

    // CLOCKS
    // cnt runs at four edges a reference cycle while the DCO is released.
    int ref_edges = 0;

    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        ref_edges++;
        #(PERIOD / 2) clk = 1'b0;
    end

    initial forever begin
        #(PERIOD / 8);
        cnt = dut.dco_reset ? 1'b0 : !cnt;
    end

    // CODES ON THE FIRST TWO CNT EDGES AFTER THE DCO RESET
    int held_fine = -1;
    int first_fine = -1;
    int first_accumulator = -1;

    always @(negedge dut.dco_reset) begin
        @(posedge cnt) #1;
        held_fine = (dut.band == 3'd5 && dut.coarse == 4'd7) ? int'(dut.fine) : -1;
        @(posedge cnt) #1;
        first_fine = dut.fine;
        first_accumulator = dut.filter.slots.accumulator;
    end

    // REGISTER PORT
    task automatic write(input [3:0] where, input [15:0] value);
        @(negedge clk);
        we = 1'b1;
        addr = where;
        wdata = value;
        @(negedge clk);
        we = 1'b0;
    endtask

    localparam int ACQUIRE_STATE = 4, TRACK_STATE = 5, SHIFT_STATE = 9;
    // tracking kp 1/4 and step 1/32, acquisition kp 3/4 and step 1/8
    localparam logic [15:0] GEARS = {3'd5, 4'd1, 3'd3, 6'd3};
    localparam logic [13:0] PRESET = {6'd30, 8'd64};
    localparam logic [13:0] ACQUIRE_STEP = 14'd32;
    localparam logic [13:0] SHIFT_STEP = 14'd16;            // the one step between the gears, kp 1/4 and 1/16
    localparam logic [13:0] TRACK_STEP = 14'd8;
    localparam logic [7:0]  ACCUMULATOR = 8'd200;           // 200 + 64 carries on the first step

    // Starts from presets in mode 1 with the given ACQUIRE length, shift
    // length and acquisition latency. Returns the edge W that took the
    // control write.
    task automatic preset_start(input [11:0] length, input [7:0] shift, input late, output int write_edge);
        @(negedge clk);
        rst = 1'b1;
        repeat (2) @(negedge clk);
        rst = 1'b0;
        write(4'd2, GEARS);
        write(4'd3, {4'd0, length});
        write(4'd15, {7'd0, late, shift});
        write(4'd5, {3'd0, PRESET[13:8], 4'd7, 3'd5});
        write(4'd6, {ACCUMULATOR, PRESET[7:0]});
        @(negedge clk);
        we = 1'b1;
        addr = 4'd0;
        wdata = 16'h0001;
        @(posedge clk);
        write_edge = ref_edges;
        @(negedge clk);
        we = 1'b0;
    endtask

    int w;
    int length;
    int shift;
    logic [13:0] expected;
    logic previous;

    initial begin
        begin_case("preset start with ACQUIRE = 0: presets until the second cnt edge, tracking gear from W + 2");
        preset_start(12'd0, 8'd16, 1'b1, w);
        #1;
        expect_true(dut.state == TRACK_STATE && !dut.dco_reset,
                    $sformatf("state %0d dco_reset %0d after W", dut.state, dut.dco_reset));
        @(posedge clk) #1;
        expect_true(dut.integral == PRESET, $sformatf("integral %0d on W + 1, expected the preset", dut.integral));
        expect_true(held_fine == 30 && first_fine == 31 && first_accumulator == 8,
                    $sformatf("fine %0d on the first cnt edge after W, %0d and accumulator %0d on the second",
                              held_fine, first_fine, first_accumulator));
        @(posedge clk) #1;
        expect_true(dut.integral == PRESET + TRACK_STEP,
                    $sformatf("integral %0d on W + 2, expected %0d", dut.integral, PRESET + TRACK_STEP));
        expect_true(dut.lock_enable, "lock detector not enabled in the tracking gear");
        end_case();

        begin_case("preset start with ACQUIRE = 6 and no shift: acquisition gear on W + 2 to W + 6, then tracking");
        length = 6;
        preset_start(12'(length), 8'd0, 1'b0, w);
        #1;
        expect_true(dut.state == ACQUIRE_STATE && !dut.dco_reset,
                    $sformatf("state %0d dco_reset %0d after W", dut.state, dut.dco_reset));
        @(posedge clk) #1;
        expect_true(dut.integral == PRESET, $sformatf("integral %0d on W + 1, expected the preset", dut.integral));
        for (int k = 2; k <= length; k++) begin
            @(posedge clk) #1;
            expect_true(dut.integral == PRESET + 14'(k - 1) * ACQUIRE_STEP,
                        $sformatf("integral %0d on W + %0d, expected %0d", dut.integral, k,
                                  PRESET + 14'(k - 1) * ACQUIRE_STEP));
            expect_true(!dut.lock_enable || k == length, $sformatf("lock detector enabled on W + %0d", k));
        end
        expect_true(dut.state == TRACK_STATE, $sformatf("state %0d after W + %0d", dut.state, length));
        @(posedge clk) #1;
        expect_true(dut.integral == PRESET + 14'(length - 1) * ACQUIRE_STEP + TRACK_STEP,
                    $sformatf("integral %0d on W + %0d, expected one tracking step more", dut.integral, length + 1));
        expect_true(dut.lock_enable, "lock detector not enabled after the acquisition gear");
        end_case();

        begin_case("preset start with ACQUIRE = 6 and a shift of 3: one step of 3 updates, then tracking");
        shift = 3;
        preset_start(12'(length), 8'(shift), 1'b0, w);
        @(posedge clk);
        expected = PRESET;
        for (int k = 2; k <= length + shift + 2; k++) begin
            @(posedge clk) #1;
            expected += (k <= length) ? ACQUIRE_STEP : (k <= length + shift) ? SHIFT_STEP : TRACK_STEP;
            expect_true(dut.integral == expected,
                        $sformatf("integral %0d on W + %0d, expected %0d", dut.integral, k, expected));
            expect_true(dut.lock_enable == (k >= length + shift),
                        $sformatf("lock detector enable %0d on W + %0d", dut.lock_enable, k));
            if (k == length)
                expect_true(dut.state == SHIFT_STATE && dut.kp == 6'd1 && dut.ki_shift == 3'd4,
                            $sformatf("state %0d kp %0d ki_shift %0d after W + %0d", dut.state, dut.kp,
                                      dut.ki_shift, k));
        end
        expect_true(dut.state == TRACK_STATE, $sformatf("state %0d after the shift", dut.state));
        end_case();

        // Decisions alternate in runs of three, so a decision applied one
        // edge late moves the integral the other way on every third edge.
        begin_case("acquisition gear and its shift apply the decision of the previous edge, tracking its own");
        preset_start(12'(length), 8'(shift), 1'b1, w);
        @(posedge clk);
        expected = PRESET;
        previous = up;
        for (int k = 2; k <= length + shift + 4; k++) begin
            logic late_gear;
            @(negedge clk);
            up = (k % 6) < 3;
            @(posedge clk) #1;
            late_gear = k <= length + shift;
            if ((late_gear ? previous : up) == 1'b1)
                expected += (k <= length) ? ACQUIRE_STEP : (k <= length + shift) ? SHIFT_STEP : TRACK_STEP;
            else
                expected -= (k <= length) ? ACQUIRE_STEP : (k <= length + shift) ? SHIFT_STEP : TRACK_STEP;
            expect_true(dut.integral == expected,
                        $sformatf("integral %0d on W + %0d, expected %0d", dut.integral, k, expected));
            previous = up;
        end
        up = 1'b1;
        end_case();

        $display("DONE");
        $finish;
    end

endmodule
