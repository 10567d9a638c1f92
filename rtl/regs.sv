// Register file with a synchronous write and registered read port.
module regs (
    input  logic        clk,
    input  logic        rst,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,                  // register at addr, one edge later

    // CONTROL
    output logic        restart,                // a control write on this edge
    output logic [1:0]  restart_mode,           // mode being written
    output logic [1:0]  mode,
    output logic        cal_enable,
    output logic [4:0]  ratio,                  // N
    output logic [5:0]  acquire_kp,
    output logic [2:0]  acquire_ki_shift,
    output logic [3:0]  track_kp,
    output logic [2:0]  track_ki_shift,
    output logic [11:0] acquire_length,
    output logic [7:0]  shift_length,
    output logic        acquire_late,
    output logic [3:0]  carry_ramp,             // a tracking-gear carry takes 2^carry_ramp reference cycles
    output logic [1:0]  lock_window,
    output logic [2:0]  lock_span,
    output logic [2:0]  preset_band,
    output logic [3:0]  preset_coarse,
    output logic [5:0]  preset_integer,
    output logic [7:0]  preset_fraction,
    output logic [7:0]  preset_accumulator,
    output logic [3:0]  cal_wait,
    output logic [3:0]  cal_rounds,
    output logic [2:0]  trim_write,             // ck90, ck180, ck270

    // STATUS
    input  logic [6:0]  trim90,
    input  logic [6:0]  trim180,
    input  logic [6:0]  trim270,
    input  logic        locked,
    input  logic        out_of_range,
    input  logic        cal_done,
    input  logic        cal_fail_range,
    input  logic        cal_fail_rounds,
    input  logic        lock_lost,
    input  logic [3:0]  state,
    input  logic [3:0]  cal_round_count,
    input  logic [2:0]  band,
    input  logic [3:0]  coarse,
    input  logic [13:0] integral,
    input  logic [9:0]  count
);

    // ADDRESSES
    localparam logic [3:0] CONTROL   = 4'd0;
    localparam logic [3:0] DIVIDE    = 4'd1;
    localparam logic [3:0] GEARS     = 4'd2;
    localparam logic [3:0] ACQUIRE   = 4'd3;
    localparam logic [3:0] LOCK      = 4'd4;
    localparam logic [3:0] PRESET    = 4'd5;
    localparam logic [3:0] FRACTION  = 4'd6;
    localparam logic [3:0] TRIM90    = 4'd7;
    localparam logic [3:0] TRIM180   = 4'd8;
    localparam logic [3:0] TRIM270   = 4'd9;
    localparam logic [3:0] CALIBRATE = 4'd10;
    localparam logic [3:0] STATUS    = 4'd11;
    localparam logic [3:0] CODES     = 4'd12;
    localparam logic [3:0] INTEGRAL  = 4'd13;
    localparam logic [3:0] COUNT     = 4'd14;
    localparam logic [3:0] SHIFT     = 4'd15;

    // RESET VALUES
    localparam logic [1:0]  MODE_RESET           = 2'd0;      // cold start
    localparam logic        CAL_ENABLE_RESET     = 1'b1;
    localparam logic [4:0]  RATIO_RESET          = 5'd16;
    localparam logic [5:0]  ACQUIRE_KP_RESET     = 6'd48;     // 12 fine LSBs
    localparam logic [2:0]  ACQUIRE_KI_RESET     = 3'd1;      // 1/2 fine LSB
    localparam logic [3:0]  TRACK_KP_RESET       = 4'd1;      // 1/4 fine LSB
    localparam logic [2:0]  TRACK_KI_RESET       = 3'd6;      // 1/64 fine LSB
    localparam logic [11:0] ACQUIRE_LENGTH_RESET = 12'd160;
    localparam logic [7:0]  SHIFT_LENGTH_RESET   = 8'd16;
    localparam logic        ACQUIRE_LATE_RESET   = 1'b1;
    localparam logic [3:0]  CARRY_RAMP_RESET     = 4'd9;
    localparam logic [1:0]  LOCK_WINDOW_RESET    = 2'd2;      // 64 cycles
    localparam logic [2:0]  LOCK_SPAN_RESET      = 3'd2;
    localparam logic [2:0]  BAND_RESET           = 3'd4;
    localparam logic [3:0]  COARSE_RESET         = 4'd8;
    localparam logic [5:0]  INTEGER_RESET        = 6'd32;
    localparam logic [3:0]  CAL_WAIT_RESET       = 4'd4;
    localparam logic [3:0]  CAL_ROUNDS_RESET     = 4'd10;

    logic writing;
    logic ratio_legal;
    logic ratio_refused;

    assign writing      = we && !rst;
    assign restart      = writing && addr == CONTROL;
    assign restart_mode = wdata[1:0];
    assign ratio_legal  = wdata[4:0] >= 5'd13 && wdata[4:0] <= 5'd16 && wdata[15:5] == '0;

    always_comb begin
        trim_write = 3'b000;
        if (writing) begin
            trim_write[0] = addr == TRIM90;
            trim_write[1] = addr == TRIM180;
            trim_write[2] = addr == TRIM270;
        end
    end

    // WRITE PORT
    always_ff @(posedge clk) begin
        if (rst) begin
            mode               <= MODE_RESET;
            cal_enable         <= CAL_ENABLE_RESET;
            ratio              <= RATIO_RESET;
            ratio_refused      <= 1'b0;
            acquire_kp         <= ACQUIRE_KP_RESET;
            acquire_ki_shift   <= ACQUIRE_KI_RESET;
            track_kp           <= TRACK_KP_RESET;
            track_ki_shift     <= TRACK_KI_RESET;
            acquire_length     <= ACQUIRE_LENGTH_RESET;
            shift_length       <= SHIFT_LENGTH_RESET;
            acquire_late       <= ACQUIRE_LATE_RESET;
            carry_ramp         <= CARRY_RAMP_RESET;
            lock_window        <= LOCK_WINDOW_RESET;
            lock_span          <= LOCK_SPAN_RESET;
            preset_band        <= BAND_RESET;
            preset_coarse      <= COARSE_RESET;
            preset_integer     <= INTEGER_RESET;
            preset_fraction    <= '0;
            preset_accumulator <= '0;
            cal_wait           <= CAL_WAIT_RESET;
            cal_rounds         <= CAL_ROUNDS_RESET;
        end else if (writing) begin
            case (addr)
                CONTROL: begin
                    mode       <= wdata[1:0];
                    cal_enable <= wdata[2];
                end
                DIVIDE: begin
                    // An illegal N is refused, so the divider never sees a
                    // ratio that the counter target does not cover.
                    if (ratio_legal)
                        ratio <= wdata[4:0];
                    ratio_refused <= !ratio_legal;
                end
                GEARS: begin
                    acquire_kp       <= wdata[5:0];
                    acquire_ki_shift <= wdata[8:6];
                    track_kp         <= wdata[12:9];
                    track_ki_shift   <= wdata[15:13];
                end
                ACQUIRE: acquire_length <= wdata[11:0];
                SHIFT: begin
                    shift_length <= wdata[7:0];
                    acquire_late <= wdata[8];
                    carry_ramp   <= wdata[12:9];
                end
                LOCK: begin
                    lock_window <= wdata[1:0];
                    lock_span   <= wdata[4:2];
                end
                PRESET: begin
                    preset_band    <= wdata[2:0];
                    preset_coarse  <= wdata[6:3];
                    preset_integer <= wdata[12:7];
                end
                FRACTION: begin
                    preset_fraction    <= wdata[7:0];
                    preset_accumulator <= wdata[15:8];
                end
                CALIBRATE: begin
                    cal_wait   <= wdata[3:0];
                    cal_rounds <= wdata[7:4];
                end
                default: ;
            endcase
        end
    end

    // READ PORT
    logic [15:0] selected;

    always_comb begin
        case (addr)
            CONTROL:   selected = {13'd0, cal_enable, mode};
            DIVIDE:    selected = {11'd0, ratio};
            GEARS:     selected = {track_ki_shift, track_kp, acquire_ki_shift, acquire_kp};
            ACQUIRE:   selected = {4'd0, acquire_length};
            LOCK:      selected = {11'd0, lock_span, lock_window};
            PRESET:    selected = {3'd0, preset_integer, preset_coarse, preset_band};
            FRACTION:  selected = {preset_accumulator, preset_fraction};
            TRIM90:    selected = {9'd0, trim90};
            TRIM180:   selected = {9'd0, trim180};
            TRIM270:   selected = {9'd0, trim270};
            CALIBRATE: selected = {8'd0, cal_rounds, cal_wait};
            STATUS:    selected = {cal_round_count, state, 1'b0, lock_lost, cal_fail_rounds, cal_fail_range,
                                   cal_done, ratio_refused, out_of_range, locked};
            CODES:     selected = {3'd0, integral[13:8], coarse, band};
            INTEGRAL:  selected = {2'd0, integral};
            COUNT:     selected = {6'd0, count};
            SHIFT:     selected = {3'd0, carry_ramp, acquire_late, shift_length};
            default:   selected = '0;
        endcase
    end

    always_ff @(posedge clk)
        rdata <= rst ? '0 : selected;

endmodule
