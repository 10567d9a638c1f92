`timescale 1ps / 1fs

module tb_pi_filter;

    localparam realtime PERIOD = 3200.0;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       up = 1'b0;
    logic [3:0] kp = 4'd1;
    logic [3:0] ki_shift = 4'd8;
    logic [2:0] band_preset = 3'd4;
    logic [3:0] coarse_preset = 4'd8;
    logic [5:0] fine_preset = 6'd32;
    logic [2:0] band;
    logic [3:0] coarse;
    logic [5:0] fine;
    logic [9:0] integral;
    logic       at_limit;
    logic       reset_seen = 1'b0;

    `include "check.svh"

    pi_filter dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN WATCH
    always @(posedge clk) begin
        if (rst) reset_seen <= 1'b1;
        #1;
        if (reset_seen && unknown({band, coarse, fine, integral, at_limit}))
            unknown_errors++;
    end

    // Inputs change on the falling edge, as they do behind the retime flop.
    task automatic restart(input [2:0] b, input [3:0] c, input [5:0] f, input [3:0] gain, input [3:0] shift);
        @(negedge clk);
        rst = 1'b1;
        band_preset = b;
        coarse_preset = c;
        fine_preset = f;
        kp = gain;
        ki_shift = shift;
        repeat (2) @(negedge clk);
        rst = 1'b0;
    endtask

    task automatic decide(input logic decision);
        up = decision;
    endtask

    // REFERENCE MODEL
    int model_acc;                              // integral fine code in 1/256 LSB

    function automatic int model_fine(input logic decision, input int gain);
        return model_acc / 256 + (decision ? gain : -gain);
    endfunction

    int seed = 7;
    int fine_before;
    logic decision;
    int previous_integral;

    initial begin
        // PRESETS IN RESET
        begin_case("presets load while reset is high");
        band_preset = 3'd5;
        coarse_preset = 4'd11;
        fine_preset = 6'd17;
        up = 1'b1;
        repeat (3) begin
            @(posedge clk) #1;
            expect_true(band == 3'd5 && coarse == 4'd11 && fine == 6'd17,
                        $sformatf("band %0d coarse %0d fine %0d in reset", band, coarse, fine));
        end
        end_case();

        // ONE CYCLE OF PROPORTIONAL LATENCY
        begin_case("fine code moves one reference cycle after its decision");
        restart(3'd4, 4'd8, 6'd32, 4'd1, 4'd6);
        model_acc = 32 * 256;
        for (int i = 0; i < 200; i++) begin
            decision = ($random(seed) & 1) == 1;
            fine_before = fine;
            decide(decision);
            #1;
            expect_true(fine == fine_before, "fine moved before the rising edge");
            @(posedge clk) #1;
            model_acc += decision ? 4 : -4;
            expect_true(fine == model_fine(decision, 1),
                        $sformatf("decision %0d: fine %0d, expected %0d", decision, fine, model_fine(decision, 1)));
            @(negedge clk);
        end
        end_case();

        begin_case("up raises the fine code by kp");
        restart(3'd4, 4'd8, 6'd32, 4'd3, 4'd8);
        decide(1'b1);
        @(posedge clk) #1;
        expect_true(fine == 6'd35, $sformatf("fine %0d after up, expected 35", fine));
        @(negedge clk);
        decide(1'b0);
        @(posedge clk) #1;
        expect_true(fine == 6'd29, $sformatf("fine %0d after down, expected 29", fine));
        end_case();

        // CARRY INTO COARSE
        begin_case("fine overflow carries into coarse");
        restart(3'd4, 4'd8, 6'd60, 4'd1, 4'd0);
        decide(1'b1);
        previous_integral = 8 * 32 + 60;
        for (int i = 0; i < 6; i++) begin
            @(posedge clk) #1;
            expect_true(integral == previous_integral + 1,
                        $sformatf("integral %0d after %0d, carry broke continuity", integral, previous_integral));
            previous_integral = integral;
        end
        expect_true(coarse == 4'd9, $sformatf("coarse %0d, expected 9", coarse));
        expect_true(fine == 6'd35, $sformatf("fine %0d, expected 35 after the carry", fine));
        end_case();

        begin_case("fine underflow borrows from coarse");
        restart(3'd4, 4'd8, 6'd3, 4'd1, 4'd0);
        decide(1'b0);
        previous_integral = 8 * 32 + 3;
        for (int i = 0; i < 6; i++) begin
            @(posedge clk) #1;
            expect_true(integral == previous_integral - 1,
                        $sformatf("integral %0d after %0d, borrow broke continuity", integral, previous_integral));
            previous_integral = integral;
        end
        expect_true(coarse == 4'd7, $sformatf("coarse %0d, expected 7", coarse));
        expect_true(fine == 6'd28, $sformatf("fine %0d, expected 28 after the borrow", fine));
        end_case();

        // COARSE SATURATION
        begin_case("coarse saturates at 15 and never wraps");
        restart(3'd4, 4'd14, 6'd50, 4'd1, 4'd0);
        decide(1'b1);
        for (int i = 0; i < 80; i++) begin
            @(posedge clk) #1;
            expect_true(coarse >= 4'd14, $sformatf("coarse wrapped to %0d", coarse));
        end
        expect_true(coarse == 4'd15 && fine == 6'd63 && at_limit,
                    $sformatf("coarse %0d fine %0d at_limit %0d", coarse, fine, at_limit));
        @(negedge clk);
        decide(1'b0);
        @(posedge clk) #1;
        expect_true(coarse == 4'd15 && fine == 6'd60,
                    $sformatf("first step down from the limit gave coarse %0d fine %0d", coarse, fine));
        end_case();

        begin_case("coarse saturates at 0 and never wraps");
        restart(3'd4, 4'd1, 6'd10, 4'd1, 4'd0);
        decide(1'b0);
        for (int i = 0; i < 80; i++) begin
            @(posedge clk) #1;
            expect_true(coarse <= 4'd1, $sformatf("coarse wrapped to %0d", coarse));
        end
        expect_true(coarse == 4'd0 && fine == 6'd0 && at_limit,
                    $sformatf("coarse %0d fine %0d at_limit %0d", coarse, fine, at_limit));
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
