// Quadrature skew-trim calibration by chopped binary searches of the ck90, ck180 and ck270 trims.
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
    logic [1:0] index;                          // trim under search
    logic       chop_state;
    logic [2:0] bit_index;
    logic [6:0] result;                         // bits decided so far
    logic [6:0] first_code;                     // result with chop low
    logic [6:0] previous;                       // code before this round's search
    logic       moved;
    logic       clamped;                        // a search of this round ended at 0 or 127
    logic [3:0] timer;

    logic [3:0] wait_length;
    logic [3:0] round_limit;

    assign wait_length = (wait_cycles == 4'd0) ? 4'd1 : wait_cycles;
    assign round_limit = (max_rounds == 4'd0) ? 4'd1 : max_rounds;

    // DECISION
    // dec is inverted with chop high, because chop swaps the comparator
    // inputs. A trial bit stays unless the phase is late.
    logic       late;
    logic [6:0] trial;
    logic [6:0] kept;
    logic [7:0] code_sum;                       // first_code + kept + 1
    logic [6:0] mean;
    logic       at_end;
    logic       moved_now;
    logic       clamped_now;
    logic [1:0] index_next;

    assign late       = dec ^ chop_state;
    assign trial      = result | (7'd1 << bit_index);
    assign kept       = late ? result : trial;
    assign code_sum   = {1'b0, first_code} + {1'b0, kept} + 8'd1;
    assign mean       = code_sum[7:1];
    assign at_end     = first_code == 7'd0 || first_code == 7'd127 || kept == 7'd0 || kept == 7'd127;
    assign moved_now   = moved || mean != previous;
    assign clamped_now = clamped || at_end;
    assign index_next = (index == FIRST) ? 2'd0 : LAST;

    always_ff @(posedge clk) begin
        if (rst) begin
            code[0]     <= MIDDLE;
            code[1]     <= MIDDLE;
            code[2]     <= MIDDLE;
            index       <= '0;
            chop_state  <= 1'b0;
            bit_index   <= '0;
            result      <= '0;
            first_code  <= '0;
            previous    <= '0;
            moved       <= 1'b0;
            clamped     <= 1'b0;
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
            bit_index   <= 3'd6;
            result      <= '0;
            previous    <= code[FIRST];
            code[FIRST] <= MIDDLE;
            moved       <= 1'b0;
            clamped     <= 1'b0;
            timer       <= '0;
        end else if (busy && abort) begin
            code[index] <= previous;
            busy        <= 1'b0;
            index       <= '0;
            chop_state  <= 1'b0;
        end else if (busy) begin
            timer <= timer + 4'd1;
            if (timer == wait_length) begin
                timer <= '0;

                // NEXT BIT
                if (bit_index != 3'd0) begin
                    bit_index   <= bit_index - 3'd1;
                    result      <= kept;
                    code[index] <= kept | (7'd1 << (bit_index - 3'd1));

                // SECOND CHOP STATE
                end else if (!chop_state) begin
                    first_code  <= kept;
                    chop_state  <= 1'b1;
                    bit_index   <= 3'd6;
                    result      <= '0;
                    code[index] <= MIDDLE;

                // TRIM FINISHED
                // A search can end at 0 or 127 in an early round only because
                // its neighbours are still untrimmed, so the range failure is
                // judged on the round that moves no code.
                end else begin
                    code[index] <= mean;
                    chop_state  <= 1'b0;
                    bit_index   <= 3'd6;
                    result      <= '0;
                    if (index != LAST) begin
                        index            <= index_next;
                        previous         <= code[index_next];
                        code[index_next] <= MIDDLE;
                        moved            <= moved_now;
                        clamped          <= clamped_now;
                    end else if (!moved_now) begin
                        fail_range <= clamped_now;
                        done       <= 1'b1;
                        busy       <= 1'b0;
                        index      <= '0;
                    end else if (rounds >= round_limit) begin
                        fail_rounds <= 1'b1;
                        done        <= 1'b1;
                        busy        <= 1'b0;
                        index       <= '0;
                    end else begin
                        rounds      <= rounds + 4'd1;
                        index       <= FIRST;
                        previous    <= code[FIRST];
                        code[FIRST] <= MIDDLE;
                        moved       <= 1'b0;
                        clamped     <= 1'b0;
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
