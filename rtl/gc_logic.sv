// Loop logic top

module gc_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic        early,
    input  logic        fb,
    output logic [5:0]  band,
    output logic [7:0]  fine,
    output logic [3:0]  prop_w,
    output logic        prop_up,
    output logic        msel,
    output logic [1:0]  s,
    output logic        locked,
    output logic        cal_fail,
    output logic        range_limit,
    output logic        fast_charge,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    logic        rst_sync_n;
    logic        en_sync;
    logic [4:0]  ndiv;
    logic [7:0]  bias_wait;
    logic [1:0]  ki_track;
    logic [5:0]  preset_band;
    logic [7:0]  preset_fine;
    logic [2:0]  preset_gear;
    logic [17:0] preset_integral;
    logic        preset_load;
    logic        ndiv_changed;
    logic [2:0]  state;
    logic [17:0] integral;
    logic [1:0]  gear;
    logic [3:0]  prop_w_set;
    logic [1:0]  ki_shift;
    logic        track_restart;
    logic        settled;
    logic        filter_clear;
    logic        filter_load;
    logic        filter_run;
    logic        filter_track;
    logic [7:0]  load_fine;
    logic [17:0] load_integral;
    logic        quiet_short;
    logic        lock_ok;
    logic        slipped;
    logic        rail_high;
    logic        rail_low;
    logic [11:0] fb_count;
    logic        meter_start_search;
    logic        meter_start_lock;
    logic        meter_done_search;
    logic        meter_done_lock;
    logic [11:0] meter_count;
    logic        search_start_band;
    logic        search_start_fine;
    logic [5:0]  search_band_start;
    logic        search_abort;
    logic        search_busy;
    logic        search_fine_stage;
    logic [5:0]  search_band;
    logic [7:0]  search_fine;
    logic        search_done;
    logic        search_fail;

    gc_reset_sync u_reset_sync (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // en may come from another clock domain
    gc_sync u_en_sync (
        .clk   (clk_ref),
        .rst_n (rst_sync_n),
        .d     (en),
        .q     (en_sync)
    );

    gc_registers u_registers (
        .clk_ref         (clk_ref),
        .rst_n           (rst_sync_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .en              (en_sync),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .range_limit     (range_limit),
        .state           (state),
        .band            (band),
        .fine            (fine),
        .integral        (integral),
        .ndiv            (ndiv),
        .prop_w          (prop_w_set),
        .ki_track        (ki_track),
        .bias_wait       (bias_wait),
        .preset_band     (preset_band),
        .preset_fine     (preset_fine),
        .preset_gear     (preset_gear),
        .preset_integral (preset_integral),
        .preset_load     (preset_load),
        .ndiv_changed    (ndiv_changed)
    );

    gc_divider_map u_divider_map (
        .clk_ref (clk_ref),
        .rst_n   (rst_sync_n),
        .ndiv    (ndiv),
        .msel    (msel),
        .s       (s)
    );

    gc_fb_counter u_fb_counter (
        .clk_ref (clk_ref),
        .rst_n   (rst_sync_n),
        .fb      (fb),
        .count   (fb_count)
    );

    gc_fb_meter u_fb_meter (
        .clk_ref      (clk_ref),
        .rst_n        (rst_sync_n),
        .fb_count     (fb_count),
        .start_search (meter_start_search),
        .start_lock   (meter_start_lock),
        .done_search  (meter_done_search),
        .done_lock    (meter_done_lock),
        .count        (meter_count)
    );

    gc_search u_search (
        .clk_ref     (clk_ref),
        .rst_n       (rst_sync_n),
        .start_band  (search_start_band),
        .start_fine  (search_start_fine),
        .band_start  (search_band_start),
        .abort       (search_abort),
        .busy        (search_busy),
        .fine_stage  (search_fine_stage),
        .band        (search_band),
        .fine        (search_fine),
        .done        (search_done),
        .fail        (search_fail),
        .meter_start (meter_start_search),
        .meter_done  (meter_done_search),
        .meter_count (meter_count)
    );

    gc_rail_watch u_rail_watch (
        .clk_ref   (clk_ref),
        .rst_n     (rst_sync_n),
        .armed     (locked),
        .fine      (fine),
        .rail_high (rail_high),
        .rail_low  (rail_low)
    );

    gc_slip_watch u_slip_watch (
        .clk_ref  (clk_ref),
        .rst_n    (rst_sync_n),
        .armed    (locked),
        .fb_count (fb_count),
        .slipped  (slipped)
    );

    gc_sequencer u_sequencer (
        .clk_ref           (clk_ref),
        .rst_n             (rst_sync_n),
        .en                (en_sync),
        .bias_wait         (bias_wait),
        .prop_w_set        (prop_w_set),
        .ki_set            (ki_track),
        .preset_load       (preset_load),
        .preset_band       (preset_band),
        .preset_fine       (preset_fine),
        .preset_gear       (preset_gear),
        .preset_integral   (preset_integral),
        .ndiv_changed      (ndiv_changed),
        .quiet_short       (quiet_short),
        .settled           (settled),
        .lock_ok           (lock_ok),
        .slipped           (slipped),
        .rail_high         (rail_high),
        .rail_low          (rail_low),
        .search_busy       (search_busy),
        .search_fine_stage (search_fine_stage),
        .search_band       (search_band),
        .search_fine       (search_fine),
        .search_done       (search_done),
        .search_fail       (search_fail),
        .count_done        (meter_done_lock),
        .count             (meter_count),
        .search_start_band (search_start_band),
        .search_start_fine (search_start_fine),
        .search_band_start (search_band_start),
        .search_abort      (search_abort),
        .count_start       (meter_start_lock),
        .state_code        (state),
        .band              (band),
        .gear              (gear),
        .prop_w            (prop_w),
        .ki_shift          (ki_shift),
        .track_restart     (track_restart),
        .locked            (locked),
        .cal_fail          (cal_fail),
        .range_limit       (range_limit),
        .fast_charge       (fast_charge),
        .filter_clear      (filter_clear),
        .filter_load       (filter_load),
        .filter_run        (filter_run),
        .filter_track      (filter_track),
        .load_fine         (load_fine),
        .load_integral     (load_integral)
    );

    gc_lock_detect u_lock_detect (
        .clk_ref     (clk_ref),
        .rst_n       (rst_sync_n),
        .clear       (filter_clear || filter_load || !filter_run),
        .sample      (filter_run),
        .track       (filter_track),
        .restart     (track_restart),
        .early       (early),
        .quiet_short (quiet_short),
        .settled     (settled),
        .lock_ok     (lock_ok)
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
        .ki_track      (ki_shift),
        .prop_w        (prop_w),
        .load_fine     (load_fine),
        .load_integral (load_integral),
        .fine          (fine),
        .prop_up       (prop_up),
        .integral      (integral)
    );

endmodule
