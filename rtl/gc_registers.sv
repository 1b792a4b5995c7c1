// Control and status registers

module gc_registers (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        en,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        range_limit,
    input  logic [2:0]  state,
    input  logic [5:0]  band,
    input  logic [7:0]  fine,
    input  logic [17:0] integral,
    output logic [4:0]  ndiv,
    output logic [3:0]  prop_w,
    output logic [1:0]  ki_track,
    output logic [7:0]  bias_wait,
    output logic [5:0]  preset_band,
    output logic [7:0]  preset_fine,
    output logic [2:0]  preset_gear,
    output logic [17:0] preset_integral,
    output logic        preset_load,
    output logic        ndiv_changed
);

    localparam logic [4:0] ADDR_CONTROL         = 5'h00;
    localparam logic [4:0] ADDR_PRESET          = 5'h04;
    localparam logic [4:0] ADDR_PRESET_INTEGRAL = 5'h08;
    localparam logic [4:0] ADDR_COMMAND         = 5'h0C;
    localparam logic [4:0] ADDR_STATUS          = 5'h10;
    localparam logic [4:0] ADDR_INTEGRAL        = 5'h14;

    localparam logic [4:0] NDIV_RESET      = 5'd19;
    localparam logic [4:0] NDIV_MIN        = 5'd13;
    localparam logic [4:0] NDIV_MAX        = 5'd19;
    // A quarter LSB of proportional weight, in eighths
    localparam logic [3:0] PROP_W_RESET    = 4'd2;
    localparam logic [1:0] KI_TRACK_RESET  = 2'd2;
    // Units of 64 reference cycles, 2.05 us at 62.5 MHz
    localparam logic [7:0] BIAS_WAIT_RESET = 8'd3;
    localparam logic [7:0] BAND_MAX        = 8'd63;
    localparam logic [2:0] GEAR_MAX        = 3'd4;
    localparam logic [5:0] BAND_START      = 6'd32;
    localparam logic [7:0] FINE_START      = 8'd128;

    logic       write;
    logic       refuse;
    logic       accept;
    logic       refused;
    logic [4:0] write_ndiv;
    logic [3:0] write_prop_w;
    logic [1:0] write_ki_track;
    logic [7:0] write_bias_wait;
    logic [7:0] write_band;
    logic [2:0] write_gear;
    logic       write_high_bits;
    logic       write_load;
    logic       write_clear;

    assign write_ndiv      = pwdata[4:0];
    assign write_prop_w    = pwdata[11:8];
    assign write_ki_track  = pwdata[13:12];
    assign write_bias_wait = pwdata[23:16];
    assign write_band      = pwdata[7:0];
    assign write_gear      = pwdata[18:16];
    assign write_high_bits = pwdata[31:18] != 14'd0;
    assign write_load      = pwdata[0];
    assign write_clear     = pwdata[3];

    assign pready = 1'b1;
    assign write  = psel && penable && pwrite;

    // Refuse a write whole if any field is out of range
    always_comb begin
        case (paddr)
            ADDR_CONTROL:
                refuse = write_ndiv < NDIV_MIN || write_ndiv > NDIV_MAX
                         || write_prop_w == 4'd0;
            ADDR_PRESET:
                refuse = write_band > BAND_MAX || write_gear > GEAR_MAX;
            ADDR_PRESET_INTEGRAL:
                refuse = write_high_bits;
            ADDR_COMMAND:
                refuse = write_load && !en;
            default:
                refuse = 1'b0;
        endcase
    end

    assign pslverr = write && refuse;
    assign accept  = write && !refuse;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ndiv            <= NDIV_RESET;
            prop_w          <= PROP_W_RESET;
            ki_track        <= KI_TRACK_RESET;
            bias_wait       <= BIAS_WAIT_RESET;
            preset_band     <= BAND_START;
            preset_fine     <= FINE_START;
            preset_gear     <= 3'd0;
            preset_integral <= 18'(FINE_START) << 10;
            preset_load     <= 1'b0;
            ndiv_changed    <= 1'b0;
            refused         <= 1'b0;
        end else begin
            // Strobes last one cycle, after the write has landed
            preset_load  <= accept && paddr == ADDR_COMMAND && write_load;
            ndiv_changed <= accept && paddr == ADDR_CONTROL && write_ndiv != ndiv;

            if (accept && paddr == ADDR_CONTROL) begin
                ndiv      <= write_ndiv;
                prop_w    <= write_prop_w;
                ki_track  <= write_ki_track;
                bias_wait <= write_bias_wait;
            end
            if (accept && paddr == ADDR_PRESET) begin
                preset_band <= write_band[5:0];
                preset_fine <= pwdata[15:8];
                preset_gear <= write_gear;
            end
            if (accept && paddr == ADDR_PRESET_INTEGRAL)
                preset_integral <= pwdata[17:0];

            if (write && refuse)
                refused <= 1'b1;
            else if (accept && paddr == ADDR_STATUS && write_clear)
                refused <= 1'b0;
        end
    end

    // Read back
    always_comb begin
        case (paddr)
            ADDR_CONTROL:
                prdata = {8'd0, bias_wait, 2'd0, ki_track, prop_w, 3'd0, ndiv};
            ADDR_PRESET:
                prdata = {13'd0, preset_gear, preset_fine, 2'd0, preset_band};
            ADDR_PRESET_INTEGRAL:
                prdata = {14'd0, preset_integral};
            ADDR_STATUS:
                prdata = {8'd0, fine, 2'd0, band, 1'b0, state, refused, range_limit, cal_fail, locked};
            ADDR_INTEGRAL:
                prdata = {14'd0, integral};
            default:
                prdata = 32'd0;
        endcase
    end

endmodule
