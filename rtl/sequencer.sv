// Start-up sequence and operating modes of the loop.
module sequencer (
    input  logic        clk,
    input  logic        rst,
    input  logic        restart,                // control write on this edge
    input  logic [1:0]  restart_mode,
    input  logic [1:0]  mode,
    input  logic        cal_enable,
    input  logic [11:0] acquire_length,
    input  logic [7:0]  shift_length,           // updates in each step of the shift, 0 for none
    input  logic [5:0]  acquire_kp,
    input  logic [2:0]  acquire_ki_shift,
    input  logic        acquire_late,
    input  logic [3:0]  track_kp,
    input  logic [2:0]  track_ki_shift,
    input  logic [3:0]  carry_ramp,
    input  logic        searching_coarse,
    input  logic        search_done,
    input  logic        locked,
    input  logic        lost,
    input  logic        cal_done,
    output logic [3:0]  state,
    output logic        dco_reset,
    output logic        bias_pd,
    output logic        run,                    // filter applies decisions
    output logic [5:0]  kp,                     // gear in force
    output logic [2:0]  ki_shift,
    output logic        late,
    output logic [3:0]  ramp,                   // carry ramp of the gear in force
    output logic        load_search,            // filter loads the search codes, else the presets
    output logic        lock_enable,
    output logic        search_start,
    output logic        search_abort,
    output logic        count_start,
    output logic        cal_start,
    output logic        cal_abort,
    output logic        lock_lost               // since the last restart
);

    // MODES AND STATES
    localparam logic [1:0] COLD_START = 2'd0;
    localparam logic [1:0] TRACK_MODE = 2'd1;
    localparam logic [1:0] FORCE_MODE = 2'd2;

    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] SETTLE    = 4'd1;
    localparam logic [3:0] BAND      = 4'd2;
    localparam logic [3:0] COARSE    = 4'd3;
    localparam logic [3:0] ACQUIRE   = 4'd4;
    localparam logic [3:0] TRACK     = 4'd5;
    localparam logic [3:0] CALIBRATE = 4'd6;
    localparam logic [3:0] LOCKED    = 4'd7;
    localparam logic [3:0] FORCE     = 4'd8;
    localparam logic [3:0] SHIFT     = 4'd9;

    localparam logic [11:0] SETTLE_LAST = 12'd31;    // bias settle of 32 cycles
    localparam logic [11:0] COUNT_DELAY = 12'd2;     // window opens 3 edges after the DCO starts
    localparam logic [11:0] FORCE_CAL   = 12'd31;

    logic [3:0]  state_next;
    logic [11:0] timer;
    logic [11:0] timer_next;
    logic        grace;                         // first edge after a start in the tracking mode
    logic        grace_next;
    logic        fresh;                         // a restart whose count window is not open yet
    logic        fresh_next;
    logic        lock_lost_next;
    logic        calibrate_next;

    assign calibrate_next = cal_enable && !cal_done;

    // GEAR SHIFT
    // Each step halves kp, not below the tracking kp, and adds one to
    // ki_shift, not past the tracking ki_shift, until the gear is the
    // tracking gear.
    logic [5:0] shift_kp;
    logic [2:0] shift_ki_shift;
    logic [5:0] from_kp;
    logic [2:0] from_ki_shift;
    logic [5:0] next_kp;
    logic [2:0] next_ki_shift;
    logic       next_tracking;
    logic       shift_load;
    logic [7:0] step_timer;                     // updates in the current step

    assign from_kp       = (state == SHIFT) ? shift_kp : acquire_kp;
    assign from_ki_shift = (state == SHIFT) ? shift_ki_shift : acquire_ki_shift;
    assign next_kp       = (from_kp > 6'(track_kp) && (from_kp >> 1) > 6'(track_kp)) ? from_kp >> 1 : 6'(track_kp);
    assign next_ki_shift = (from_ki_shift < track_ki_shift) ? from_ki_shift + 3'd1 : track_ki_shift;
    assign next_tracking = next_kp == 6'(track_kp) && next_ki_shift == track_ki_shift;

    always_comb begin
        state_next     = state;
        timer_next     = (timer == 12'hfff) ? timer : timer + 12'd1;
        grace_next     = 1'b0;
        fresh_next     = fresh && !count_start;
        lock_lost_next = lock_lost;
        search_start   = 1'b0;
        search_abort   = 1'b0;
        cal_start      = 1'b0;
        cal_abort      = 1'b0;
        shift_load     = 1'b0;

        if (restart) begin
            timer_next     = '0;
            search_abort   = 1'b1;
            cal_abort      = 1'b1;
            lock_lost_next = 1'b0;
            fresh_next     = 1'b0;
            case (restart_mode)
                COLD_START: state_next = SETTLE;
                TRACK_MODE: begin
                    // A start from presets runs the acquisition gear first
                    // when its length is not zero.
                    state_next = (acquire_length == '0) ? TRACK : ACQUIRE;
                    grace_next = 1'b1;
                    fresh_next = 1'b1;
                end
                FORCE_MODE: begin
                    state_next = FORCE;
                    fresh_next = 1'b1;
                end
                default:    state_next = OFF;
            endcase
        end else begin
            case (state)
                SETTLE:
                    if (timer == SETTLE_LAST) begin
                        state_next   = BAND;
                        search_start = 1'b1;
                    end
                BAND:
                    if (searching_coarse)
                        state_next = COARSE;
                COARSE:
                    if (search_done) begin
                        state_next = (acquire_length == '0) ? TRACK : ACQUIRE;
                        timer_next = '0;
                    end
                ACQUIRE:
                    if (timer >= acquire_length - 12'd1) begin
                        if (shift_length != '0 && !next_tracking) begin
                            state_next = SHIFT;
                            shift_load = 1'b1;
                        end else begin
                            state_next = TRACK;
                        end
                    end
                SHIFT:
                    if (step_timer == shift_length - 8'd1) begin
                        if (next_tracking)
                            state_next = TRACK;
                        else
                            shift_load = 1'b1;
                    end
                TRACK:
                    if (locked) begin
                        state_next = calibrate_next ? CALIBRATE : LOCKED;
                        cal_start  = calibrate_next;
                    end
                CALIBRATE, LOCKED:
                    if (lost) begin
                        lock_lost_next = 1'b1;
                        cal_abort      = 1'b1;
                        if (mode == COLD_START) begin
                            state_next   = BAND;
                            search_start = 1'b1;
                        end else begin
                            state_next = TRACK;
                        end
                    end else if (state == CALIBRATE && cal_done) begin
                        state_next = LOCKED;
                    end
                FORCE:
                    if (timer == FORCE_CAL && calibrate_next)
                        cal_start = 1'b1;
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            state     <= SETTLE;
            timer     <= '0;
            grace     <= 1'b0;
            fresh     <= 1'b0;
            lock_lost <= 1'b0;
            dco_reset <= 1'b1;
            bias_pd   <= 1'b0;
            shift_kp       <= '0;
            shift_ki_shift <= '0;
            step_timer     <= '0;
        end else begin
            step_timer <= shift_load ? '0 : step_timer + 8'd1;
            if (shift_load) begin
                shift_kp       <= next_kp;
                shift_ki_shift <= next_ki_shift;
            end
            state     <= state_next;
            timer     <= timer_next;
            grace     <= grace_next;
            fresh     <= fresh_next;
            lock_lost <= lock_lost_next;
            dco_reset <= state_next == OFF || state_next == SETTLE;
            bias_pd   <= state_next == OFF;
        end
    end

    // DECODE
    logic running;
    logic acquire_gear;                         // acquisition gear or a step of the shift

    assign running      = state == ACQUIRE || state == SHIFT || state == TRACK || state == CALIBRATE ||
                          state == LOCKED;
    assign run          = running && !grace && !search_start;
    assign acquire_gear = state == ACQUIRE || state == SHIFT;
    assign load_search  = state == BAND || state == COARSE || search_start;
    assign lock_enable  = run && !acquire_gear;
    assign count_start  = fresh && timer == COUNT_DELAY;

    always_comb begin
        case (state)
            ACQUIRE: begin
                kp       = acquire_kp;
                ki_shift = acquire_ki_shift;
                late     = acquire_late;
                ramp     = 4'd0;
            end
            SHIFT: begin
                kp       = shift_kp;
                ki_shift = shift_ki_shift;
                late     = acquire_late;
                ramp     = 4'd0;
            end
            default: begin
                kp       = 6'(track_kp);
                ki_shift = track_ki_shift;
                late     = 1'b0;
                ramp     = carry_ramp;
            end
        endcase
    end

endmodule
