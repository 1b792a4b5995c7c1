// Control registers

// The bus interface is not built yet, so every register holds its reset
// value. The ports stay as they are when the bus is added.
module gc_registers (
    input  logic       clk_ref,
    input  logic       rst_n,
    output logic [1:0] prop_w,
    output logic [7:0] bias_wait
);

    localparam logic [1:0] PROP_W_RESET    = 2'b10;
    localparam logic [7:0] BIAS_WAIT_RESET = 8'd32;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            prop_w    <= PROP_W_RESET;
            bias_wait <= BIAS_WAIT_RESET;
        end else begin
            prop_w    <= prop_w;
            bias_wait <= bias_wait;
        end
    end

endmodule
