// Loop logic of the first closed loop, packed into one input and one output vector for d_cosim.
module loop_core (
    input  logic [18:0] din,                    // {nsel, fine, coarse and band presets, cnt, up, rst, clk}
    output logic [17:0] dout                    // {locked, fine, coarse, band thermometer}
);

    localparam logic [3:0] TRACK_KP       = 4'd1;    // half a fine LSB
    localparam logic [3:0] TRACK_KI_SHIFT = 4'd4;
    localparam logic [1:0] LOCK_WINDOW    = 2'd2;    // 64 cycles
    localparam logic [2:0] LOCK_SPAN      = 3'd2;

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
    // Presets load on every edge while rst is high, and the first decision
    // is taken on the first edge with rst low.
    logic [2:0]  band;
    logic [3:0]  coarse;
    logic [5:0]  fine;
    logic [9:0]  integral_code;
    logic        at_limit;

    pi_filter filter (
        .clk, .cnt, .hold(rst), .run(!rst), .up,
        .kp(TRACK_KP), .ki_shift(TRACK_KI_SHIFT),
        .load_band(band_preset), .load_coarse(coarse_preset), .load_integral({fine_preset, 8'd0}),
        .preset_band(band_preset), .preset_coarse(coarse_preset), .preset_fine(fine_preset),
        .preset_accumulator(8'd0),
        .band, .coarse, .fine, .integral(), .band_reference(), .integral_coarse(), .integral_code, .at_limit
    );

    // FREQUENCY COUNT
    // The first window opens on the fourth edge after reset.
    logic [1:0]         settle;
    logic               count_start;
    logic               count_valid;
    logic signed [10:0] count_error;

    always_ff @(posedge clk)
        if (rst)
            settle <= '0;
        else if (settle != 2'd3)
            settle <= settle + 2'd1;

    assign count_start = !rst && settle == 2'd2;

    freq_counter counter (
        .clk, .rst, .cnt, .hold(rst), .start(count_start), .nsel,
        .count(), .count_valid, .target(), .count_error
    );

    // LOCK
    logic locked;

    lock_detect detector (
        .clk, .rst, .enable(!rst), .window(LOCK_WINDOW), .integral_span(LOCK_SPAN),
        .integral(integral_code), .up, .at_limit, .count_valid, .count_error,
        .locked, .lost()
    );

    // OUTPUTS
    logic [6:0] band_thermometer;

    always_comb
        for (int k = 0; k < 7; k++)
            band_thermometer[k] = band > 3'(k);

    assign dout = {locked, fine, coarse, band_thermometer};

endmodule
