// Divide ratio to divider controls

module gc_divider_map (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [4:0] ndiv,
    output logic       msel,
    output logic [1:0] s
);

    // Split N = 4M + S with M = 3 + msel. The register refuses N outside
    // 13 to 19, so M is 4 from N = 16 up.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            msel <= 1'b1;
            s    <= 2'd3;
        end else begin
            msel <= ndiv >= 5'd16;
            s    <= ndiv[1:0];
        end
    end

endmodule
