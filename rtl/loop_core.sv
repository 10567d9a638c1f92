// Loop logic of the first closed loop, packed into one input and one output vector for d_cosim.
module loop_core (
    input  logic [18:0] din,                    // {nsel, fine, coarse and band presets, cnt, up, rst, clk}
    output logic [17:0] dout                    // {locked, fine, coarse, band thermometer}
);

    // The filter and lock detector are the first loop's own, so the loop decks
    // that load this wrapper keep their behaviour until they move to
    // nenfold_logic.
    localparam logic [3:0] TRACK_KP       = 4'd1;
    localparam logic [3:0] TRACK_KI_SHIFT = 4'd4;

    // INPUTS
    logic       clk;
    logic       rst;
    logic       up;
    logic       cnt;
    logic [2:0] band_preset;
    logic [3:0] coarse_preset;
    logic [5:0] fine_preset;
    logic [1:0] nsel;

    assign clk           = din[0];
    assign rst           = din[1];
    assign up            = din[2];
    assign cnt           = din[3];
    assign band_preset   = din[6:4];
    assign coarse_preset = din[10:7];
    assign fine_preset   = din[16:11];
    assign nsel          = din[18:17];

    // FILTER
    logic [2:0] band;
    logic [3:0] coarse;
    logic [5:0] fine;
    logic [9:0] integral;
    logic       at_limit;

    first_pi_filter filter (
        .clk, .rst, .up,
        .kp(TRACK_KP),
        .ki_shift(TRACK_KI_SHIFT),
        .band_preset, .coarse_preset, .fine_preset,
        .band, .coarse, .fine, .integral, .at_limit
    );

    // FREQUENCY COUNT
    // The first window opens on the fourth edge after reset, as it did in the
    // first loop's counter.
    logic [1:0]         settle;
    logic               started;
    logic               count_start;
    logic               count_valid;
    logic signed [10:0] count_error;

    assign count_start = !rst && settle == 2'd3 && !started;

    always_ff @(posedge clk) begin
        if (rst) begin
            settle  <= '0;
            started <= 1'b0;
        end else begin
            if (settle != 2'd3)
                settle <= settle + 2'd1;
            if (count_start)
                started <= 1'b1;
        end
    end

    freq_counter counter (
        .clk, .rst, .cnt, .hold(rst), .start(count_start), .nsel,
        .count(), .count_valid, .target(), .count_error
    );

    // LOCK
    logic locked;

    first_lock_detect detector (
        .clk, .rst, .integral, .at_limit, .count_valid, .count_error,
        .locked
    );

    // OUTPUTS
    logic [6:0] band_thermometer;

    always_comb
        for (int k = 0; k < 7; k++)
            band_thermometer[k] = band > 3'(k);

    assign dout = {locked, fine, coarse, band_thermometer};

endmodule
