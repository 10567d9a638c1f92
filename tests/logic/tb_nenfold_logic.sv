`timescale 1ps / 1fs

module tb_nenfold_logic;

    localparam realtime PERIOD = 3200.0;

    // PORTS
    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        up = 1'b0;
    logic        cnt = 1'b0;
    logic        dec = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'd0;
    logic [25:0] dout;
    logic [20:0] dtrim;
    logic [19:0] dstat;

    logic [6:0]  band_thermometer;
    logic [3:0]  coarse;
    logic [5:0]  fine;
    logic        dco_reset;
    logic        bias_pd;
    logic [3:0]  divider_program;              // {ext, p2, p1, p0}
    logic [1:0]  select;
    logic        chop;
    logic [6:0]  trim90, trim180, trim270;
    logic [15:0] rdata;
    logic        cal_fail, cal_done, out_of_range, locked;

    `include "check.svh"

    nenfold_logic dut (.din({wdata, addr, we, dec, cnt, up, rst, clk}), .dout, .dtrim, .dstat);

    assign {chop, select, divider_program, bias_pd, dco_reset, fine, coarse, band_thermometer} = dout;
    assign {trim270, trim180, trim90} = dtrim;
    assign {rdata, cal_fail, cal_done, out_of_range, locked} = dstat;

    // REFERENCE
    realtime half_period = PERIOD / 2;
    int      ref_edges = 0;

    initial forever begin
        #(half_period) clk = 1'b1;
        ref_edges++;
        #(half_period) clk = 1'b0;
    end

    // OSCILLATOR AND DIVIDER
    // Frequency in GHz: scale * 1.13^(band - 4) * (1 + 0.015 (coarse - 8))
    // * (1 + 0.00047 (fine - 32)), plus a drift. cnt rises N - 11 DCO periods
    // after fb for N = 13 to 15 and one period after it for N = 16, then every
    // four periods, as the divider bench places it.
    real scale = 4.7;
    real drift = 0.0;                           // relative, added to the frequency
    int  ratio = 16;
    int  dco_count = 0;
    realtime start_delay = 100.0;
    int  start_count = -1;                      // divider count at the first DCO edge, -1 for fb at once
    logic fb = 1'b0;

    function automatic int band_of(input logic [6:0] thermometer);
        int b = 0;
        for (int k = 0; k < 7; k++)
            if (thermometer[k]) b++;
        return b;
    endfunction

    function automatic real frequency();
        return scale * (1.13 ** (band_of(band_thermometer) - 4)) * (1.0 + 0.015 * (int'(coarse) - 8))
               * (1.0 + 0.00047 * (int'(fine) - 32)) * (1.0 + drift);
    endfunction

    initial forever begin
        realtime period;
        int first;
        if (dco_reset) begin
            fb = 1'b0;
            cnt = 1'b0;
            @(negedge dco_reset);
            #(start_delay);
            dco_count = (start_count < 0) ? ratio - 1 : start_count;
        end
        period = 1000.0 / frequency();
        dco_count = (dco_count + 1) % ratio;
        first = (ratio == 16) ? 1 : ratio - 11;
        fb = dco_count == 0;
        if (dco_count >= first && (dco_count - first) % 4 == 0)
            cnt = 1'b1;
        else if (dco_count >= first + 2 && (dco_count - first - 2) % 4 == 0)
            cnt = 1'b0;
        #(period);
    end

    // BANG-BANG DETECTOR
    // The SAFF samples the reference at the fb edge: high means fb was late.
    // The retime flop passes it on the falling reference edge.
    logic    saff = 1'b0;
    realtime last_ref_rise = 0.0;
    realtime phase_error = 0.0;                 // fb edge less the nearest reference edge

    always @(posedge clk) last_ref_rise = $realtime;

    always @(posedge fb) begin
        saff = clk;
        phase_error = clk ? $realtime - last_ref_rise : $realtime - (last_ref_rise + PERIOD);
    end

    always @(negedge clk) up <= saff;

    // PHASE GENERATOR AND DETECTOR
    real error90 = 3.0;
    real error180 = -2.0;
    real error270 = 4.0;
    real step = 0.45;
    int  seed = 3;
    int  still = 0;
    logic [23:0] inputs_before = '0;
    logic stuck = 1'b0;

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
        decision = difference > 0.0;
        if (still + 1 < 4) begin
            decision = $urandom(seed) % 2;
            seed++;
        end
        dec <= #50 stuck ? 1'b0 : decision;
    end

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

    // FIRST TWO CNT EDGES AFTER THE DCO RESET
    // The first only fills the filter's cnt-domain copies, the second steps.
    int held_codes [3];
    int first_fine = -1;
    int first_accumulator = -1;

    always @(negedge dco_reset) begin
        @(posedge cnt) #1;
        held_codes[0] = band_of(band_thermometer);
        held_codes[1] = coarse;
        held_codes[2] = fine;
        @(posedge cnt) #1;
        first_fine = fine;
        first_accumulator = dut.filter.slots.accumulator;
    end

    // UNKNOWN WATCH
    logic reset_seen = 1'b0;

    always @(posedge clk) begin
        if (rst) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown({dout, dtrim}))
            unknown_errors++;
        if (reset_seen && unknown(dstat))
            unknown_errors++;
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

    task automatic read(input [3:0] where, output [15:0] value);
        @(negedge clk);
        addr = where;
        @(posedge clk) #1;
        value = rdata;
    endtask

    task automatic reset_logic();
        @(negedge clk);
        rst = 1'b1;
        repeat (2) @(negedge clk);
        rst = 1'b0;
    endtask

    function automatic int state();
        return dut.state;
    endfunction

    // Reference edges from now until the sequencer reaches a state, or -1.
    task automatic wait_state(input int target, input int limit, output int edges);
        edges = -1;
        for (int i = 1; i <= limit; i++) begin
            @(posedge clk) #1;
            if (state() == target) begin
                edges = i;
                break;
            end
        end
    endtask

    localparam int SETTLE = 1, BAND = 2, COARSE = 3, ACQUIRE = 4, TRACK = 5, CALIBRATE = 6, LOCKED = 7, FORCE = 8,
                   SHIFT = 9;

    // Lock code of a scale: the oscillator at band, coarse and fine meets N x 312.5 MHz.
    function automatic real scale_for(input int b, input int c, input real f, input int n);
        return 0.3125 * n / ((1.13 ** (b - 4)) * (1.0 + 0.015 * (c - 8)) * (1.0 + 0.00047 * (f - 32.0)));
    endfunction

    int edges;
    int edges_settle;
    int edges_band;
    int edges_track;
    int write_edge;
    logic [15:0] value;
    realtime worst_error;

    initial begin
        // RESET STATE
        begin_case("outputs after reset");
        repeat (3) @(negedge clk);
        expect_true(band_thermometer == 7'b0001111 && coarse == 4'd8 && fine == 6'd32,
                    $sformatf("codes %b %0d %0d", band_thermometer, coarse, fine));
        expect_true(dco_reset && !bias_pd && divider_program == 4'b1000 && select == 2'd0 && !chop,
                    $sformatf("dco_reset %0d bias_pd %0d program %b", dco_reset, bias_pd, divider_program));
        expect_true(trim90 == 7'd64 && trim180 == 7'd64 && trim270 == 7'd64 && !locked && !out_of_range && !cal_done && !cal_fail,
                    "trims and status");
        end_case();

        begin_case("divider program for N = 13 to 16 and a refused N");
        rst = 1'b0;
        write(4'd1, 16'd13);
        expect_true(divider_program == 4'b0101, $sformatf("N = 13: %b", divider_program));
        write(4'd1, 16'd14);
        expect_true(divider_program == 4'b0110, $sformatf("N = 14: %b", divider_program));
        write(4'd1, 16'd15);
        expect_true(divider_program == 4'b0111, $sformatf("N = 15: %b", divider_program));
        write(4'd1, 16'd11);
        expect_true(divider_program == 4'b0111, $sformatf("N = 11 refused: %b", divider_program));
        read(4'd11, value);
        expect_true(value[2], "refusal not in STATUS");
        write(4'd1, 16'd16);
        expect_true(divider_program == 4'b1000, $sformatf("N = 16: %b", divider_program));
        end_case();

        // COLD START
        begin_case("cold start at N = 16: settle, searches, gears, lock and calibration");
        ratio = 16;
        scale = scale_for(5, 6, 37.3, 16);
        reset_logic();
        wait_state(BAND, 100, edges_settle);
        expect_true(edges_settle == 32 && !dco_reset, $sformatf("band search %0d edges after reset, expected 32", edges_settle));
        wait_state(ACQUIRE, 600, edges);
        expect_true(edges == 476, $sformatf("searches took %0d edges, expected 476", edges));
        expect_true(dut.filter.band_reference == 3'd5 && dut.filter.integral_coarse == 4'd6 && !out_of_range,
                    $sformatf("searched band %0d coarse %0d", dut.filter.band_reference, dut.filter.integral_coarse));
        expect_true(dut.kp == 6'd48 && dut.ki_shift == 3'd1 && dut.late && dut.ramp == 4'd0,
                    $sformatf("acquisition gear kp %0d ki_shift %0d late %0d ramp %0d", dut.kp, dut.ki_shift, dut.late,
                              dut.ramp));
        wait_state(SHIFT, 300, edges);
        expect_true(edges == 160, $sformatf("acquisition took %0d edges, expected 160", edges));
        for (int k = 0; k < 4; k++) begin
            expect_true(state() == SHIFT && dut.kp == 6'(24 >> k) && dut.ki_shift == 3'(2 + k) && dut.late
                        && dut.ramp == 4'd0,
                        $sformatf("shift step %0d: state %0d kp %0d ki_shift %0d late %0d, expected kp %0d ki_shift %0d",
                                  k + 1, state(), dut.kp, dut.ki_shift, dut.late, 24 >> k, 2 + k));
            repeat (16) @(posedge clk);
            #1;
        end
        expect_true(state() == TRACK && dut.kp == 6'd1 && dut.ki_shift == 3'd6 && !dut.late && dut.ramp == 4'd9,
                    $sformatf("after the shift: state %0d kp %0d ki_shift %0d late %0d ramp %0d", state(), dut.kp,
                              dut.ki_shift, dut.late, dut.ramp));
        wait_state(CALIBRATE, 400, edges);
        expect_true(edges > 0 && locked, $sformatf("lock %0d edges into tracking", edges));
        expect_true(ref_edges * PERIOD < 4.0e6, $sformatf("lock at %0.2f us", ref_edges * PERIOD / 1.0e6));
        wait_state(LOCKED, 4000, edges);
        expect_true(edges > 0 && cal_done && !cal_fail && worst_phase() <= 4.0 * step,
                    $sformatf("calibration: %0d edges, done %0d fail %0d, phase error %0.2f", edges, cal_done, cal_fail, worst_phase()));
        worst_error = 0.0;
        repeat (200) begin
            @(posedge clk) #1;
            if (phase_error > worst_error) worst_error = phase_error;
            if (-phase_error > worst_error) worst_error = -phase_error;
            expect_true(locked && state() == LOCKED, "lock dropped in a steady loop");
        end
        expect_true(worst_error < 10.0, $sformatf("phase error reached %0.1f ps in lock", worst_error));
        expect_true(integral_near(37.3, 6), $sformatf("integral %0d.%0d at coarse %0d, lock code 37.3 at 6",
                                                 dut.integral[13:8], dut.integral[7:0], dut.filter.integral_coarse));
        end_case();

        begin_case("cold start at N = 13 with the lock code beside a coarse carry");
        ratio = 13;
        write(4'd1, 16'd13);
        scale = scale_for(2, 11, 61.0, 13);
        reset_logic();
        write(4'd1, 16'd13);
        wait_state(LOCKED, 3000, edges);
        expect_true(edges > 0 && locked && !out_of_range, $sformatf("lock after %0d edges, out of range %0d", edges, out_of_range));
        read(4'd14, value);
        expect_true(value >= 191 && value <= 193, $sformatf("count %0d at N = 13, expected 192", value));
        end_case();

        // UNREACHABLE TARGET
        begin_case("oscillator top 1 percent short: out of range, no lock");
        ratio = 16;
        write(4'd1, 16'd16);
        scale = scale_for(7, 15, 63.0, 16) * 0.99;
        reset_logic();
        repeat (1500) begin
            @(posedge clk) #1;
            expect_true(!locked, "lock asserted with the target out of reach");
        end
        expect_true(out_of_range && band_of(band_thermometer) == 7, $sformatf("out of range %0d band %0d", out_of_range, band_of(band_thermometer)));
        end_case();

        begin_case("frequency drift into the coarse limit after lock: loss, search again, out of range");
        scale = scale_for(7, 13, 40.0, 16);
        reset_logic();
        wait_state(LOCKED, 3000, edges);
        expect_true(edges > 0, "no lock before the drift");
        for (int i = 0; i < 3000 && locked; i++) begin
            @(posedge clk);
            drift = -0.00004 * i;
        end
        expect_true(!locked, "lock held while the drift took the code to its limit");
        read(4'd11, value);
        expect_true(value[6], "lock loss not in STATUS");
        wait_state(BAND, 10, edges);
        expect_true(edges > 0 || state() == COARSE || state() == BAND, $sformatf("state %0d after the loss", state()));
        repeat (700) @(posedge clk);
        expect_true(out_of_range && !locked, $sformatf("out of range %0d locked %0d", out_of_range, locked));
        drift = 0.0;
        end_case();

        // TRACKING START FROM PRESETS
        begin_case("tracking start: presets until the second cnt edge, DCO released on the control edge");
        ratio = 16;
        scale = scale_for(5, 6, 37.3, 16);
        // DCO starts 205 ps after W and the first fb comes 15 periods later,
        // 5 ps after W + 1.
        start_delay = 205.0;
        start_count = 0;
        reset_logic();
        half_period = 100.0;
        write(4'd1, 16'd16);
        write(4'd5, {3'd0, 6'd37, 4'd6, 3'd5});
        write(4'd6, {8'd200, 8'd77});
        write(4'd3, 16'd0);
        half_period = PERIOD / 2;
        @(negedge clk);
        we = 1'b1;
        addr = 4'd0;
        wdata = 16'h0001;
        @(posedge clk);
        write_edge = ref_edges;
        @(negedge clk);
        we = 1'b0;
        expect_true(!dco_reset && state() == TRACK, $sformatf("dco_reset %0d state %0d after the control edge", dco_reset, state()));
        @(posedge clk) #1;
        expect_true(held_codes[0] == 5 && held_codes[1] == 6 && held_codes[2] == 37,
                    $sformatf("codes %0d %0d %0d after the first cnt edge", held_codes[0], held_codes[1], held_codes[2]));
        expect_true(first_fine == 38 && first_accumulator == 21,
                    $sformatf("second cnt edge: fine %0d accumulator %0d, expected 38 and 21", first_fine, first_accumulator));
        expect_true(ref_edges == write_edge + 1 && dut.integral == {6'd37, 8'd77}, "integral moved on W + 1");
        @(posedge clk) #1;
        expect_true(ref_edges == write_edge + 2 && dut.integral == {6'd37, 8'd81},
                    $sformatf("integral %0d.%0d on W + 2, expected 37.81 after a late fb", dut.integral[13:8], dut.integral[7:0]));
        while (!locked && ref_edges < write_edge + 300) @(posedge clk) #1;
        expect_true(ref_edges == write_edge + 69, $sformatf("lock on W + %0d, expected W + 69", ref_edges - write_edge));
        end_case();

        begin_case("forced codes follow the presets, open loop");
        write(4'd5, {3'd0, 6'd20, 4'd3, 3'd2});
        write(4'd6, 16'h0000);
        write(4'd0, 16'h0002);
        repeat (3) @(posedge clk);
        #1;
        expect_true(state() == FORCE && !dco_reset && band_of(band_thermometer) == 2 && coarse == 4'd3 && fine == 6'd20,
                    $sformatf("state %0d codes %0d %0d %0d", state(), band_of(band_thermometer), coarse, fine));
        write(4'd5, {3'd0, 6'd45, 4'd12, 3'd6});
        repeat (2) @(posedge clk);
        #1;
        expect_true(band_of(band_thermometer) == 6 && coarse == 4'd12 && fine == 6'd45,
                    $sformatf("codes %0d %0d %0d after a preset write", band_of(band_thermometer), coarse, fine));
        repeat (200) begin
            @(posedge clk) #1;
            expect_true(!locked && fine == 6'd45, "forced codes moved");
        end
        end_case();

        begin_case("power down");
        write(4'd0, 16'h0003);
        #1;
        expect_true(bias_pd && dco_reset && state() == 0, $sformatf("bias_pd %0d dco_reset %0d", bias_pd, dco_reset));
        end_case();

        // CALIBRATION FAILURE
        begin_case("stuck phase detector: calibration fails, loop stays locked");
        stuck = 1'b1;
        scale = scale_for(4, 8, 30.0, 16);
        write(4'd5, 16'h1044);
        write(4'd3, 16'd160);
        write(4'd0, 16'h0004);
        wait_state(LOCKED, 4000, edges);
        expect_true(edges > 0 && cal_done && cal_fail && locked, $sformatf("done %0d fail %0d locked %0d", cal_done, cal_fail, locked));
        stuck = 1'b0;
        end_case();

        end_unknown_case();
        $display("DONE");
        $finish;
    end

    function automatic real frequency_at(input int b, input int c, input real f);
        return scale * (1.13 ** (b - 4)) * (1.0 + 0.015 * (c - 8)) * (1.0 + 0.00047 * (f - 32.0));
    endfunction

    // The integral path of the filter within 1.5 LSB of a lock code.
    function automatic logic integral_near(input real code, input int at_coarse);
        real value;
        value = (int'(dut.filter.integral_coarse) - at_coarse) * 32.0 + dut.integral / 256.0;
        return value > code - 1.5 && value < code + 1.5;
    endfunction

    // WATCHDOG
    initial begin
        repeat (100000) @(posedge clk);
        $display("FAIL watchdog: testbench ran past 100000 cycles");
        $finish;
    end

endmodule
