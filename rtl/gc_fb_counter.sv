// Feedback edge counter

module gc_fb_counter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    output logic [11:0] count
);

    logic        fb_rst_n;
    logic [11:0] fb_binary;
    logic [11:0] fb_binary_next;
    logic [11:0] fb_gray;
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;

    // Release the fb domain on its own edges
    gc_reset_sync u_fb_reset (
        .clk        (fb),
        .rst_n      (rst_n),
        .rst_sync_n (fb_rst_n)
    );

    // Count fb edges in Gray code, one bit changing per edge
    assign fb_binary_next = fb_binary + 12'd1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= 12'd0;
            fb_gray   <= 12'd0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // Synchronise into the reference domain
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 12'd0;
            gray_sync <= 12'd0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // Convert back to binary
    always_comb begin
        count = gray_sync;
        count = count ^ (count >> 1);
        count = count ^ (count >> 2);
        count = count ^ (count >> 4);
        count = count ^ (count >> 8);
    end

endmodule
