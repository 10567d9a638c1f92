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

    // REGISTER PORT
    task automatic write(input [3:0] where, input [15:0] value);
        @(negedge clk);
        we = 1'b1;
        addr = where;
        wdata = value;
        @(negedge clk);
        we = 1'b0;
    endtask

    localparam int ACQUIRE_STATE = 4, TRACK_STATE = 5;
    localparam logic [15:0] GEARS = {4'd5, 4'd1, 4'd3, 4'd3};    // tracking 1/32 step, acquisition 1/8 step
    localparam logic [13:0] PRESET = {6'd30, 8'd64};
    localparam logic [13:0] ACQUIRE_STEP = 14'd32;
    localparam logic [13:0] TRACK_STEP = 14'd8;

    // Starts from presets in mode 1 with the given ACQUIRE length, with fb always late. Returns the edge W that
    // took the control write.
    task automatic preset_start(input [11:0] length, output int write_edge);
        @(negedge clk);
        rst = 1'b1;
        repeat (2) @(negedge clk);
        rst = 1'b0;
        write(4'd2, GEARS);
        write(4'd3, {4'd0, length});
        write(4'd5, {3'd0, PRESET[13:8], 4'd7, 3'd5});
        write(4'd6, {8'd0, PRESET[7:0]});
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

    initial begin
        begin_case("preset start with ACQUIRE = 0: tracking gear from W + 2");
        preset_start(12'd0, w);
        #1;
        expect_true(dut.state == TRACK_STATE && !dut.dco_reset,
                    $sformatf("state %0d dco_reset %0d after W", dut.state, dut.dco_reset));
        @(posedge clk) #1;
        expect_true(dut.integral == PRESET, $sformatf("integral %0d on W + 1, expected the preset", dut.integral));
        @(posedge clk) #1;
        expect_true(dut.integral == PRESET + TRACK_STEP,
                    $sformatf("integral %0d on W + 2, expected %0d", dut.integral, PRESET + TRACK_STEP));
        expect_true(dut.lock_enable, "lock detector not enabled in the tracking gear");
        end_case();

        begin_case("preset start with ACQUIRE = 6: acquisition gear on W + 2 to W + 6, then tracking");
        length = 6;
        preset_start(12'(length), w);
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

        $display("DONE");
        $finish;
    end

endmodule
