// Loop logic top

module gc_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic        early,
    input  logic        fb,
    input  logic [4:0]  ndiv,
    output logic [5:0]  band,
    output logic [7:0]  fine,
    output logic [1:0]  prop_w,
    output logic        prop_up,
    output logic        msel,
    output logic [1:0]  s,
    output logic        locked,
    output logic        cal_fail,
    output logic        range_limit,
    input  logic        preset_load,
    input  logic [5:0]  preset_band,
    input  logic [7:0]  preset_fine,
    input  logic [17:0] preset_integral,
    input  logic [2:0]  preset_gear
);

    logic        rst_sync_n;
    logic [7:0]  bias_wait;
    logic [1:0]  gear;
    logic        filter_clear;
    logic        filter_load;
    logic        filter_run;
    logic        filter_track;
    logic        quiet_short;
    logic        quiet_long;
    logic        run_lost;

    // fb feeds the band-search counter, which is not built yet
    logic unused_fb;
    assign unused_fb = fb;

    // The searches that set these flags are not built yet
    assign cal_fail    = 1'b0;
    assign range_limit = 1'b0;

    gc_reset_sync u_reset_sync (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    gc_registers u_registers (
        .clk_ref   (clk_ref),
        .rst_n     (rst_sync_n),
        .prop_w    (prop_w),
        .bias_wait (bias_wait)
    );

    gc_divider_map u_divider_map (
        .clk_ref (clk_ref),
        .rst_n   (rst_sync_n),
        .ndiv    (ndiv),
        .msel    (msel),
        .s       (s)
    );

    gc_sequencer u_sequencer (
        .clk_ref      (clk_ref),
        .rst_n        (rst_sync_n),
        .en           (en),
        .bias_wait    (bias_wait),
        .preset_load  (preset_load),
        .preset_band  (preset_band),
        .preset_gear  (preset_gear),
        .quiet_short  (quiet_short),
        .quiet_long   (quiet_long),
        .run_lost     (run_lost),
        .band         (band),
        .locked       (locked),
        .gear         (gear),
        .filter_clear (filter_clear),
        .filter_load  (filter_load),
        .filter_run   (filter_run),
        .filter_track (filter_track)
    );

    gc_lock_detect u_lock_detect (
        .clk_ref     (clk_ref),
        .rst_n       (rst_sync_n),
        .clear       (filter_clear || filter_load || !filter_run),
        .sample      (filter_run),
        .early       (early),
        .quiet_short (quiet_short),
        .quiet_long  (quiet_long),
        .run_lost    (run_lost)
    );

    gc_pi_filter u_pi_filter (
        .clk_ref       (clk_ref),
        .rst_n         (rst_sync_n),
        .early         (early),
        .clear         (filter_clear),
        .load          (filter_load),
        .run           (filter_run),
        .track         (filter_track),
        .gear          (gear),
        .load_fine     (preset_fine),
        .load_integral (preset_integral),
        .fine          (fine),
        .prop_up       (prop_up)
    );

endmodule
