// Quadrature skew-trim calibration by chopped half-code searches of the ck90, ck180 and ck270 trims and a joint solve.
module quad_cal (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic       abort,
    input  logic       clear,                   // clears the result flags
    input  logic       dec,                     // high when the middle phase is late, with chop low
    input  logic [3:0] wait_cycles,             // code change to the decision used, 0 reads as 1
    input  logic [3:0] max_rounds,              // 0 reads as 1
    input  logic [2:0] write,                   // register writes: ck90, ck180, ck270
    input  logic [6:0] write_data,
    output logic [6:0] trim90,
    output logic [6:0] trim180,
    output logic [6:0] trim270,
    output logic [1:0] select,                  // 00 ck90, 01 ck180, 10 ck270
    output logic       chop,
    output logic       busy,
    output logic       done,
    output logic       fail_range,
    output logic       fail_rounds,
    output logic [3:0] rounds
);

    localparam logic [6:0] MIDDLE = 7'd64;
    localparam logic [1:0] FIRST  = 2'd1;       // ck180 first, then ck90, then ck270
    localparam logic [1:0] LAST   = 2'd2;

    // STATE
    logic [6:0] code [3];                       // indexed by select
    logic [1:0] residual [3];                   // quarter codes of the last search, plus 2
    logic [1:0] index;                          // trim under search
    logic       chop_state;
    logic [2:0] bit_index;                      // 0 is the half-code trial
    logic [7:0] result;                         // half codes decided so far
    logic [7:0] first_half;                     // result with chop low
    logic [6:0] previous;                       // code before this round's search
    logic [6:0] held;                           // neighbour's code during the half-code trial
    logic       moved;
    logic       clamped;                        // a search of this round never saw the sign change
    logic       finishing;
    logic [3:0] timer;

    logic [3:0] wait_length;
    logic [3:0] round_limit;

    assign wait_length = (wait_cycles == 4'd0) ? 4'd1 : wait_cycles;
    assign round_limit = (max_rounds == 4'd0) ? 4'd1 : max_rounds;

    // DECISION
    // dec is inverted with chop high, because chop swaps the comparator
    // inputs. A trial bit stays unless the phase is late.
    logic       late;
    logic [7:0] trial;
    logic [7:0] kept;
    logic [6:0] next_trim;                      // next trial's position bit, over 2
    logic [9:0] total;                          // first_half + kept + 3, in quarter codes
    logic [6:0] mean;
    logic       at_end;
    logic       moved_now;
    logic       clamped_now;
    logic [1:0] index_next;

    assign late          = dec ^ chop_state;
    assign trial         = result | (8'd1 << bit_index);
    assign kept          = late ? result : trial;
    assign next_trim     = kept[7:1] | 7'((8'd1 << bit_index) >> 2);
    assign total         = {2'b00, first_half} + {2'b00, kept} + 10'd3;
    assign mean          = total[9] ? 7'd127 : total[8:2];
    assign at_end        = first_half == 8'd0 || first_half == 8'd255 || kept == 8'd0 || kept == 8'd255;
    assign moved_now     = moved || mean != previous;
    assign clamped_now   = clamped || at_end;
    assign index_next    = (index == FIRST) ? 2'd0 : LAST;

    // HALF-CODE NEIGHBOUR
    // The half-code trial lowers ck180 for ck90 and ck270, and ck90 for ck180,
    // by one code, which moves the crossing of the trim under search by half a
    // code. A neighbour at 0 is raised instead, with the trim one code higher.
    logic [1:0] neighbour;
    logic       raise;
    logic [6:0] half_trim;
    logic       half_trial;

    assign neighbour  = (index == 2'd1) ? 2'd0 : 2'd1;
    assign raise      = code[neighbour] == 7'd0;
    assign half_trim  = (raise && kept[7:1] != 7'd127) ? kept[7:1] + 7'd1 : kept[7:1];
    assign half_trial = busy && !finishing && bit_index == 3'd0;

    // JOINT SOLVE
    // Each residual r is half the discrete Laplacian of the trims' errors in
    // quarter codes, so the errors are (3, 2, 1), (2, 4, 2) and (1, 2, 3) over
    // 2 times r, each rounded to whole codes with half a code up.
    logic signed [5:0] r90, r180, r270;
    logic signed [5:0] sum90, sum180, sum270;
    logic signed [5:0] step [3];
    logic [6:0] solved [3];

    function automatic logic [6:0] stepped(input logic [6:0] code_in, input logic signed [5:0] by);
        logic signed [8:0] sum;
        sum = $signed({2'b00, code_in}) + 9'(by);
        if (sum < 0)
            return 7'd0;
        else if (sum > 9'sd127)
            return 7'd127;
        return sum[6:0];
    endfunction

    assign r90    = $signed({4'd0, residual[0]}) - 6'sd2;
    assign r180   = $signed({4'd0, residual[1]}) - 6'sd2;
    assign r270   = $signed({4'd0, residual[2]}) - 6'sd2;
    assign sum90  = (r90 <<< 1) + r90 + (r180 <<< 1) + r270 + 6'sd4;
    assign sum180 = r90 + (r180 <<< 1) + r270 + 6'sd2;
    assign sum270 = r90 + (r180 <<< 1) + (r270 <<< 1) + r270 + 6'sd4;
    assign step[0] = sum90 >>> 3;
    assign step[1] = sum180 >>> 2;
    assign step[2] = sum270 >>> 3;
    assign solved[0] = stepped(code[0], step[0]);
    assign solved[1] = stepped(code[1], step[1]);
    assign solved[2] = stepped(code[2], step[2]);

    always_ff @(posedge clk) begin
        if (rst) begin
            code[0]     <= MIDDLE;
            code[1]     <= MIDDLE;
            code[2]     <= MIDDLE;
            residual[0] <= 2'd2;
            residual[1] <= 2'd2;
            residual[2] <= 2'd2;
            index       <= '0;
            chop_state  <= 1'b0;
            bit_index   <= '0;
            result      <= '0;
            first_half  <= '0;
            previous    <= '0;
            held        <= '0;
            moved       <= 1'b0;
            clamped     <= 1'b0;
            finishing   <= 1'b0;
            timer       <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail_range  <= 1'b0;
            fail_rounds <= 1'b0;
            rounds      <= '0;
        end else if (start) begin
            busy        <= 1'b1;
            done        <= 1'b0;
            fail_range  <= 1'b0;
            fail_rounds <= 1'b0;
            rounds      <= 4'd1;
            index       <= FIRST;
            chop_state  <= 1'b0;
            bit_index   <= 3'd7;
            result      <= '0;
            previous    <= code[FIRST];
            code[FIRST] <= MIDDLE;
            moved       <= 1'b0;
            clamped     <= 1'b0;
            finishing   <= 1'b0;
            timer       <= '0;
        end else if (busy && abort) begin
            if (!finishing)
                code[index] <= previous;
            if (half_trial)
                code[neighbour] <= held;
            busy        <= 1'b0;
            finishing   <= 1'b0;
            index       <= '0;
            chop_state  <= 1'b0;
        end else if (busy && finishing) begin

            // SOLVE OR FAIL
            if (moved) begin
                fail_rounds <= 1'b1;
            end else begin
                fail_range <= clamped;
                if (!clamped) begin
                    code[0] <= solved[0];
                    code[1] <= solved[1];
                    code[2] <= solved[2];
                end
            end
            finishing <= 1'b0;
            done      <= 1'b1;
            busy      <= 1'b0;
        end else if (busy) begin
            timer <= timer + 4'd1;
            if (timer == wait_length) begin
                timer <= '0;

                // NEXT TRIAL
                if (bit_index != 3'd0) begin
                    bit_index   <= bit_index - 3'd1;
                    result      <= kept;
                    code[index] <= next_trim;
                    if (bit_index == 3'd1) begin
                        held <= code[neighbour];
                        if (raise) begin
                            code[neighbour] <= 7'd1;
                            code[index]     <= half_trim;
                        end else begin
                            code[neighbour] <= code[neighbour] - 7'd1;
                        end
                    end

                // SECOND CHOP STATE
                end else if (!chop_state) begin
                    code[neighbour] <= held;
                    first_half      <= kept;
                    chop_state      <= 1'b1;
                    bit_index       <= 3'd7;
                    result          <= '0;
                    code[index]     <= MIDDLE;

                // TRIM FINISHED
                // A search can end at a range end in an early round only because
                // its neighbours are still untrimmed, so the range failure is
                // judged on the round that moves no code. The neighbour is
                // restored first, and when it is the next trim under search its
                // own code is kept in previous.
                end else begin
                    code[neighbour] <= held;
                    code[index]     <= mean;
                    residual[index] <= total[1:0];
                    chop_state      <= 1'b0;
                    bit_index       <= 3'd7;
                    result          <= '0;
                    moved           <= moved_now;
                    clamped         <= clamped_now;
                    if (index != LAST) begin
                        index            <= index_next;
                        previous         <= (index_next == neighbour) ? held : code[index_next];
                        code[index_next] <= MIDDLE;
                    end else if (moved_now && rounds < round_limit) begin
                        rounds      <= rounds + 4'd1;
                        index       <= FIRST;
                        previous    <= (FIRST == neighbour) ? held : code[FIRST];
                        code[FIRST] <= MIDDLE;
                        moved       <= 1'b0;
                        clamped     <= 1'b0;
                    end else begin
                        index     <= '0;
                        finishing <= 1'b1;
                    end
                end
            end
        end else begin
            if (clear) begin
                done        <= 1'b0;
                fail_range  <= 1'b0;
                fail_rounds <= 1'b0;
                rounds      <= '0;
            end
            if (write[0]) code[0] <= write_data;
            if (write[1]) code[1] <= write_data;
            if (write[2]) code[2] <= write_data;
        end
    end

    assign trim90  = code[0];
    assign trim180 = code[1];
    assign trim270 = code[2];
    assign select  = index;
    assign chop    = chop_state;

endmodule
