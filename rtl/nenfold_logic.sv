// Loop logic of the clock generator, packed into vectors for co-simulation through d_cosim.
module nenfold_logic (
    input  logic [25:0] din,                    // {wdata, addr, we, dec, cnt, up, rst, clk}
    output logic [25:0] dout,                   // {chop, select, ext, p2, p1, p0, bias_pd, dco_reset, fine, coarse, band thermometer}
    output logic [20:0] dtrim,                  // {trim270, trim180, trim90}
    output logic [19:0] dstat                   // {rdata, cal_fail, cal_done, out_of_range, locked}
);

    // The vlnggen shim handles ports of at most 32 bits, and Verilator keeps
    // ports of one size class in their declared order, so the outputs are
    // three vectors of 17 to 32 bits.

    // INPUTS
    logic        clk;
    logic        rst;
    logic        up;
    logic        cnt;
    logic        dec;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] wdata;

    assign clk   = din[0];
    assign rst   = din[1];
    assign up    = din[2];
    assign cnt   = din[3];
    assign dec   = din[4];
    assign we    = din[5];
    assign addr  = din[9:6];
    assign wdata = din[25:10];

    // REGISTERS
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
    logic [15:0] rdata;

    logic [6:0]  trim90;
    logic [6:0]  trim180;
    logic [6:0]  trim270;
    logic        locked;
    logic        out_of_range;
    logic        cal_done;
    logic        cal_fail_range;
    logic        cal_fail_rounds;
    logic        lock_lost;
    logic [3:0]  state;
    logic [3:0]  cal_round_count;
    logic [13:0] integral;
    logic [3:0]  integral_coarse;
    logic [2:0]  filter_band;
    logic [2:0]  band;
    logic [3:0]  coarse;
    logic [5:0]  fine;
    logic [9:0]  count;

    regs registers (
        .clk, .rst, .we, .addr, .wdata, .rdata,
        .restart, .restart_mode, .mode, .cal_enable, .ratio,
        .acquire_kp, .acquire_ki_shift, .track_kp, .track_ki_shift, .acquire_length, .shift_length, .acquire_late,
        .carry_ramp, .lock_window, .lock_span,
        .preset_band, .preset_coarse, .preset_integer, .preset_fraction, .preset_accumulator,
        .cal_wait, .cal_rounds, .trim_write,
        .trim90, .trim180, .trim270, .locked, .out_of_range, .cal_done, .cal_fail_range, .cal_fail_rounds,
        .lock_lost, .state, .cal_round_count, .band(filter_band), .coarse(integral_coarse), .integral, .count
    );

    // SEQUENCE
    logic       dco_reset;
    logic       bias_pd;
    logic       run;
    logic [5:0] kp;
    logic [2:0] ki_shift;
    logic       late;
    logic [3:0] ramp;
    logic       load_search;
    logic       lock_enable;
    logic       search_start;
    logic       search_abort;
    logic       sequence_count_start;
    logic       cal_start;
    logic       cal_abort;
    logic       searching_coarse;
    logic       search_done;
    logic       lost;

    sequencer control (
        .clk, .rst, .restart, .restart_mode, .mode, .cal_enable, .acquire_length, .shift_length,
        .acquire_kp, .acquire_ki_shift, .acquire_late, .track_kp, .track_ki_shift, .carry_ramp,
        .searching_coarse, .search_done, .locked, .lost, .cal_done,
        .state, .dco_reset, .bias_pd, .run, .kp, .ki_shift, .late, .ramp, .load_search, .lock_enable,
        .search_start, .search_abort, .count_start(sequence_count_start), .cal_start, .cal_abort, .lock_lost
    );

    // FREQUENCY COUNT
    logic               search_count_start;
    logic               count_valid;
    logic signed [10:0] count_error;
    logic [1:0]         nsel;

    assign nsel = 2'(ratio - 5'd13);

    freq_counter counter (
        .clk, .rst, .cnt, .hold(dco_reset), .start(sequence_count_start || search_count_start), .nsel,
        .count, .count_valid, .target(), .count_error
    );

    // SEARCH
    logic [2:0] search_band;
    logic [3:0] search_coarse;
    logic       band_pinned;
    logic       coarse_pinned;

    freq_search search (
        .clk, .rst, .start(search_start), .abort(search_abort), .count_valid, .count_error,
        .count_start(search_count_start), .band_next(search_band), .coarse_next(search_coarse),
        .searching_coarse, .done(search_done), .band_pinned, .coarse_pinned
    );

    assign out_of_range = band_pinned || coarse_pinned;

    // FILTER
    localparam logic [13:0] SEARCH_INTEGRAL = 14'd8192;      // fine mid-scale, 32.0

    logic [2:0]  load_band;
    logic [3:0]  load_coarse;
    logic [13:0] load_integral;
    logic [9:0]  integral_code;
    logic        at_limit;

    assign load_band     = load_search ? search_band : preset_band;
    assign load_coarse   = load_search ? search_coarse : preset_coarse;
    assign load_integral = load_search ? SEARCH_INTEGRAL : {preset_integer, preset_fraction};

    pi_filter filter (
        .clk, .cnt, .hold(dco_reset), .run, .up, .kp, .ki_shift, .late, .ramp, .ratio,
        .load_band, .load_coarse, .load_integral,
        .preset_band, .preset_coarse, .preset_fine(preset_integer), .preset_accumulator,
        .band, .coarse, .fine, .integral, .integral_coarse, .integral_code, .at_limit,
        .band_reference(filter_band)
    );

    // LOCK
    lock_detect detector (
        .clk, .rst, .enable(lock_enable), .window(lock_window), .integral_span(lock_span),
        .integral(integral_code), .up, .at_limit, .count_valid, .count_error,
        .locked, .lost
    );

    // CALIBRATION
    logic [1:0] select;
    logic       chop;

    quad_cal calibration (
        .clk, .rst, .start(cal_start), .abort(cal_abort), .clear(restart), .dec,
        .wait_cycles(cal_wait), .max_rounds(cal_rounds), .write(trim_write), .write_data(wdata[6:0]),
        .trim90, .trim180, .trim270, .select, .chop,
        .busy(), .done(cal_done), .fail_range(cal_fail_range), .fail_rounds(cal_fail_rounds),
        .rounds(cal_round_count)
    );

    // OUTPUTS
    logic [6:0] band_thermometer;
    logic [3:0] divider_program;                        // {ext, p2, p1, p0} = N - 8

    always_comb
        for (int k = 0; k < 7; k++)
            band_thermometer[k] = band > 3'(k);

    assign divider_program = 4'(ratio - 5'd8);

    assign dout  = {chop, select, divider_program, bias_pd, dco_reset, fine, coarse, band_thermometer};
    assign dtrim = {trim270, trim180, trim90};
    assign dstat = {rdata, cal_fail_range || cal_fail_rounds, cal_done, out_of_range, locked};

endmodule
