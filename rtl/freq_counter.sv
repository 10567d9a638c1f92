// Counts divider edges over 64 reference cycles and compares with 64*floor(N/4).
module freq_counter #(
    parameter int WIDTH = 10
) (
    input  logic                    clk,
    input  logic                    rst,
    input  logic                    cnt,        // second 2/3 cell output
    input  logic                    hold,       // DCO in reset, clears the cnt-domain counter
    input  logic                    start,      // opens a window on the next edge
    input  logic [1:0]              nsel,       // N - 13
    output logic [WIDTH-1:0]        count,
    output logic                    count_valid,
    output logic [WIDTH-1:0]        target,
    output logic signed [WIDTH:0]   count_error
);

    // CNT DOMAIN
    // hold clears the counter at once, because cnt stops while the DCO is in
    // reset. Its release passes two cnt flops.
    logic [1:0]       release_sync;
    logic [WIDTH-1:0] cnt_binary;
    logic [WIDTH-1:0] cnt_binary_next;
    logic [WIDTH-1:0] cnt_gray;

    assign cnt_binary_next = cnt_binary + WIDTH'(1);

    always_ff @(posedge cnt or posedge hold) begin
        if (hold) begin
            release_sync <= '0;
            cnt_binary   <= '0;
            cnt_gray     <= '0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            if (release_sync[1]) begin
                cnt_binary <= cnt_binary_next;
                cnt_gray   <= cnt_binary_next ^ (cnt_binary_next >> 1);
            end
        end
    end

    // CROSSING
    // Only the Gray copy crosses, so a sample taken while it changes reads
    // one of the two neighbouring counts and never a torn value.
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] sampled;

    always_ff @(posedge clk) begin
        gray_meta <= cnt_gray;
        gray_sync <= gray_meta;
    end

    always_comb
        for (int i = 0; i < WIDTH; i++)
            sampled[i] = ^(gray_sync >> i);

    // WINDOW
    // A sample taken on edge k holds the cnt edges before edge k-2, so a
    // window started on edge s counts the cnt edges from s-2 to s+62.
    logic       running;
    logic [5:0] cycle;
    logic [WIDTH-1:0] baseline;

    always_ff @(posedge clk) begin
        count_valid <= 1'b0;
        if (rst) begin
            running  <= 1'b0;
            cycle    <= '0;
            baseline <= '0;
            count    <= '0;
        end else if (start) begin
            running  <= 1'b1;
            cycle    <= '0;
            baseline <= sampled;
        end else if (running) begin
            cycle <= cycle + 6'd1;
            if (cycle == 6'd63) begin
                count       <= sampled - baseline;
                baseline    <= sampled;
                count_valid <= 1'b1;
            end
        end
    end

    // TARGET
    assign target      = (nsel == 2'd3) ? WIDTH'(256) : WIDTH'(192);
    assign count_error = $signed({1'b0, count}) - $signed({1'b0, target});

endmodule
