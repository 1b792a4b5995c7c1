// Co-simulation wrapper for gc_logic

`timescale 1ps / 1ps

// d_cosim lays its input and output vectors onto the ports in declaration
// order, inputs first. Scalar ports keep that order equal to the pin order
// of the subcircuit, and avoid the bit order of vector ports.
module gc_logic_cosim (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic en,
    input  logic early,
    input  logic fb,
    input  logic ndiv0, ndiv1, ndiv2, ndiv3, ndiv4,
    input  logic preset_load,
    input  logic preset_band0, preset_band1, preset_band2,
                 preset_band3, preset_band4, preset_band5,
    input  logic preset_fine0, preset_fine1, preset_fine2, preset_fine3,
                 preset_fine4, preset_fine5, preset_fine6, preset_fine7,
    input  logic preset_integral0, preset_integral1, preset_integral2, preset_integral3,
                 preset_integral4, preset_integral5, preset_integral6, preset_integral7,
                 preset_integral8, preset_integral9, preset_integral10, preset_integral11,
                 preset_integral12, preset_integral13, preset_integral14, preset_integral15,
                 preset_integral16, preset_integral17,
    input  logic preset_gear0, preset_gear1, preset_gear2,
    output logic band0, band1, band2, band3, band4, band5,
    output logic fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7,
    output logic prop_w0, prop_w1,
    output logic prop_up,
    output logic msel,
    output logic s0, s1,
    output logic locked,
    output logic cal_fail,
    output logic range_limit
);

    gc_logic u_logic (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .en              (en),
        .early           (early),
        .fb              (fb),
        .ndiv            ({ndiv4, ndiv3, ndiv2, ndiv1, ndiv0}),
        .preset_load     (preset_load),
        .preset_band     ({preset_band5, preset_band4, preset_band3,
                           preset_band2, preset_band1, preset_band0}),
        .preset_fine     ({preset_fine7, preset_fine6, preset_fine5, preset_fine4,
                           preset_fine3, preset_fine2, preset_fine1, preset_fine0}),
        .preset_integral ({preset_integral17, preset_integral16, preset_integral15, preset_integral14,
                           preset_integral13, preset_integral12, preset_integral11, preset_integral10,
                           preset_integral9, preset_integral8, preset_integral7, preset_integral6,
                           preset_integral5, preset_integral4, preset_integral3, preset_integral2,
                           preset_integral1, preset_integral0}),
        .preset_gear     ({preset_gear2, preset_gear1, preset_gear0}),
        .band            ({band5, band4, band3, band2, band1, band0}),
        .fine            ({fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0}),
        .prop_w          ({prop_w1, prop_w0}),
        .prop_up         (prop_up),
        .msel            (msel),
        .s               ({s1, s0}),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .range_limit     (range_limit)
    );

endmodule
