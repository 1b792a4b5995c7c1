// Divide ratio to divider controls

module gc_divider_map (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [4:0] ndiv,
    output logic       msel,
    output logic [1:0] s
);

    localparam logic [4:0] N_MIN = 5'd13;
    localparam logic [4:0] N_MAX = 5'd19;

    logic [4:0] ratio;

    // Clamp to the supported range
    always_comb begin
        if (ndiv < N_MIN)
            ratio = N_MIN;
        else if (ndiv > N_MAX)
            ratio = N_MAX;
        else
            ratio = ndiv;
    end

    // Split N = 4M + S, M = 3 + msel
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            msel <= 1'b1;
            s    <= 2'd3;
        end else begin
            msel <= (ratio >= 5'd16);
            s    <= ratio[1:0];
        end
    end

endmodule
