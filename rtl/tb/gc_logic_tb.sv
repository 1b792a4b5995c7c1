// Loop logic testbench

`timescale 1ns / 1ps

module gc_logic_tb;

    // Reference clock and DCO stand-in
    localparam real T_REF_NS           = 16.0;
    localparam real K_LSB              = 3.1e-4;
    localparam real BAND_LSB           = 160.0;
    localparam int  SPEC_RELOCK        = 625;
    localparam int  BUDGET_RELOCK      = 320;
    localparam real LIMIT_CYCLE_SPEC   = 25.0;
    localparam real LIMIT_CYCLE_BUDGET = 10.0;
    localparam int  EVENT_SLOTS        = 256;
    // Tracking Ki of the last gear at the reset gains, ki_track 2
    localparam real KI_LAST_RESET      = 1.0 / 128.0;
    // The reset's release and en each reach the logic through two flops
    localparam int  EN_SYNC_CYCLES     = 2;
    localparam int  RESET_SYNC_CYCLES  = 2;
    // bias_wait counts units of 64 cycles
    localparam int  BIAS_WAIT_RESET    = 3;
    localparam int  BIAS_WAIT_UNIT     = 64;

    // Register map
    localparam logic [4:0] ADDR_CONTROL         = 5'h00;
    localparam logic [4:0] ADDR_PRESET          = 5'h04;
    localparam logic [4:0] ADDR_PRESET_INTEGRAL = 5'h08;
    localparam logic [4:0] ADDR_COMMAND         = 5'h0C;
    localparam logic [4:0] ADDR_STATUS          = 5'h10;
    localparam logic [4:0] ADDR_INTEGRAL        = 5'h14;
    localparam logic [4:0] ADDR_UNMAPPED        = 5'h18;

    // Sequencer state codes, as read from STATUS
    localparam logic [2:0] STATE_RESET       = 3'd0;
    localparam logic [2:0] STATE_BIAS_WAIT   = 3'd1;
    localparam logic [2:0] STATE_BAND_SEARCH = 3'd2;
    localparam logic [2:0] STATE_FINE_SEARCH = 3'd3;
    localparam logic [2:0] STATE_ACQUIRE     = 3'd4;
    localparam logic [2:0] STATE_TRACK       = 3'd5;
    localparam logic [2:0] STATE_HOLD        = 3'd6;

    // Sources of the decisions
    localparam int SOURCE_BBPD      = 0;
    localparam int SOURCE_ALTERNATE = 1;
    localparam int SOURCE_RUNS      = 2;
    localparam int SOURCE_MANUAL    = 3;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        early = 1'b0;
    logic        fb = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:0]  paddr = 5'd0;
    logic [31:0] pwdata = 32'd0;
    logic [5:0]  band;
    logic [7:0]  fine;
    logic [3:0]  prop_w;
    logic        prop_up;
    logic        msel;
    logic [1:0]  s;
    logic        locked;
    logic        cal_fail;
    logic        range_limit;
    logic        fast_charge;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    gc_logic dut (.*);

    always #(T_REF_NS / 2.0) clk_ref = !clk_ref;

    // Bookkeeping
    int  cycle = 0;
    int  failures = 0;
    int  checks = 0;
    int  cases = 0;
    int  cases_passed = 0;
    int  case_failures = 0;

    always @(posedge clk_ref) cycle <= cycle + 1;

    // DCO, divider and BBPD stand-in. The DCO runs at exp(K_LSB * (x - target))
    // times the target, where x is the code on one axis through every band
    // (BAND_LSB a band). fb is drawn from the phase theta, in fb cycles, and
    // the BBPD samples the level of fb at each reference edge and retimes it
    // on the falling edge, so a decision reaches the DCO one cycle after the
    // logic registers it.
    bit  fb_fixed = 1'b0;
    real fixed_ratio = 1.0;
    int  early_source = SOURCE_MANUAL;
    int  run_length = 7;
    int  run_left = 0;
    real target = 32.0 * 160.0 + 128.0;
    real duty = 0.5;
    real band_offset [0:63];
    real band_gain [0:63];
    real theta = 0.25;
    real ratio = 1.0;
    bit  decision = 1'b0;
    real phase_ps = 0.0;
    real phase_min = 0.0;
    real phase_max = 0.0;
    real code_sum = 0.0;
    int  code_count = 0;

    // Pending start, applied on the next edge once armed
    bit  start_pending = 1'b0;
    bit  start_armed = 1'b0;
    bit  start_fb_fixed = 1'b0;
    int  start_source = SOURCE_MANUAL;
    real start_target = 0.0;
    real start_phase_ps = 0.0;

    // fb level changes, in time order
    real event_time [0:EVENT_SLOTS-1];
    bit  event_level [0:EVENT_SLOTS-1];
    int  event_head = 0;
    int  event_tail = 0;

    // The cell's weight is in eighths of a fine LSB
    function automatic real prop_weight();
        return prop_w / 8.0;
    endfunction

    function automatic real position();
        return BAND_LSB * band + band_offset[band] + 128.0
               + band_gain[band] * (fine + prop_weight() * prop_up - 128.0);
    endfunction

    function automatic real position_at(input int band_code, input real code);
        return BAND_LSB * band_code + band_offset[band_code] + 128.0 + band_gain[band_code] * (code - 128.0);
    endfunction

    // Icarus reads $isunknown of a concatenation as unknown, so gather the bits first
    function automatic bit codes_known();
        logic [18:0] codes;
        codes = {band, fine, prop_w, prop_up};
        return !$isunknown(codes);
    endfunction

    function automatic real fraction(input real value);
        return value - $floor(value);
    endfunction

    task automatic push_event(input real at, input bit level);
        event_time[event_tail] = at;
        event_level[event_tail] = level;
        event_tail = (event_tail + 1) % EVENT_SLOTS;
    endtask

    initial begin
        forever begin
            wait (event_head != event_tail);
            if (event_time[event_head] > $realtime)
                #(event_time[event_head] - $realtime);
            fb = event_level[event_head];
            event_head = (event_head + 1) % EVENT_SLOTS;
        end
    end

    // Queue the fb edges of one reference cycle
    task automatic schedule_edges(input real start, input real cycle_ratio);
        real next_rise;
        real next_fall;
        real stop;
        next_rise = $floor(start) + 1.0;
        next_fall = $floor(start) + duty;
        if (next_fall <= start) next_fall = next_fall + 1.0;
        stop = start + cycle_ratio;
        while (next_rise <= stop || next_fall <= stop) begin
            if (next_rise <= next_fall) begin
                push_event($realtime + (next_rise - start) / cycle_ratio * T_REF_NS, 1'b1);
                next_rise = next_rise + 1.0;
            end else begin
                push_event($realtime + (next_fall - start) / cycle_ratio * T_REF_NS, 1'b0);
                next_fall = next_fall + 1.0;
            end
        end
    endtask

    // Move the phase without adding an fb rise. A step forward across a
    // rise or fall makes that edge now; a step back leaves fb alone, and the
    // edges it would repeat change nothing.
    task automatic jump_phase(input real new_phase_ps);
        real moved;
        moved = $floor(theta + 0.5) - new_phase_ps / (T_REF_NS * 1000.0);
        if ($floor(moved) > $floor(theta)) begin
            push_event($realtime + 0.001, 1'b1);
            if (fraction(moved) >= duty) push_event($realtime + 0.001, 1'b0);
        end else if (moved > theta && fraction(theta) < duty && fraction(moved) >= duty) begin
            push_event($realtime + 0.001, 1'b0);
        end
        theta = moved;
    endtask

    always @(posedge clk_ref) begin
        // Finish the cycle that ended
        theta = theta + ratio;
        if (start_pending && start_armed) begin
            start_pending = 1'b0;
            start_armed = 1'b0;
            fb_fixed = start_fb_fixed;
            early_source = start_source;
            target = start_target;
            jump_phase(start_phase_ps);
            phase_min = start_phase_ps;
            phase_max = start_phase_ps;
        end

        // Sample fb at the edge
        phase_ps = -(theta - $floor(theta + 0.5)) * T_REF_NS * 1000.0;
        if (phase_ps < phase_min) phase_min = phase_ps;
        if (phase_ps > phase_max) phase_max = phase_ps;
        decision = fraction(theta) < duty;

        // Run the new codes from just after the edge
        #0.001;
        if (fb_fixed)
            ratio = fixed_ratio;
        else if (!codes_known())
            ratio = 1.0;
        else
            ratio = $exp(K_LSB * (position() - target));
        if (codes_known()) begin
            code_sum = code_sum + position() - target;
            code_count = code_count + 1;
        end
        schedule_edges(theta, ratio);
    end

    // Drive the decisions
    always @(negedge clk_ref) begin
        case (early_source)
            SOURCE_BBPD:
                early <= decision;
            SOURCE_ALTERNATE:
                early <= !early;
            SOURCE_RUNS: begin
                if (run_left <= 1) begin
                    early <= !early;
                    run_left = run_length;
                end else begin
                    run_left = run_left - 1;
                end
            end
            default: ;
        endcase
    end

    // Sequencer events, by the cycle on which they happened
    logic       sampled_early;
    int         sampled_run = 0;
    logic [2:0] last_state = STATE_RESET;
    logic [1:0] last_gear = 2'd0;
    logic       last_locked = 1'b0;
    int         gear_entry [0:3];
    int         track_entry = -1;
    int         acquire_entry = -1;
    int         band_search_entry = -1;
    int         fine_search_entry = -1;
    int         hold_entry = -1;
    int         lock_entry = -1;
    int         lock_lost = -1;
    int         lost_locks = 0;
    int         shift_phase = -1;
    int         shortest_gear = 1000;
    int         preset_cycle = -1;
    int         preset_edge = -1;
    bit         log_events = 1'b0;

    always @(posedge clk_ref) begin
        if (sampled_run > 0 && early == sampled_early)
            sampled_run = sampled_run + 1;
        else
            sampled_run = 1;
        sampled_early = early;
        #1;
        watch_sequencer();
    end

    function automatic logic [2:0] state_now();
        return dut.u_sequencer.state;
    endfunction

    task automatic watch_sequencer();
        logic [2:0] state;
        logic [1:0] gear;
        state = state_now();
        gear  = dut.u_sequencer.gear;
        if (state == STATE_ACQUIRE && (last_state != STATE_ACQUIRE || gear != last_gear)) begin
            if (last_state == STATE_ACQUIRE && cycle - gear_entry[last_gear] < shortest_gear)
                shortest_gear = cycle - gear_entry[last_gear];
            if (last_state != STATE_ACQUIRE) acquire_entry = cycle;
            gear_entry[gear] = cycle;
            if (log_events) $display("    cycle %0d: gear Kp %0d, band %0d, fine %0d", cycle, 16 >> gear, band, fine);
        end
        if (state == STATE_TRACK && last_state != STATE_TRACK) begin
            if (last_state == STATE_ACQUIRE) begin
                if (cycle - gear_entry[last_gear] < shortest_gear)
                    shortest_gear = cycle - gear_entry[last_gear];
                shift_phase = (sampled_early ? 3 : 0) + ((sampled_run > 3) ? 3 : sampled_run) - 1;
            end
            track_entry = cycle;
            if (log_events) $display("    cycle %0d: tracking", cycle);
        end
        if (state == STATE_BAND_SEARCH && last_state != STATE_BAND_SEARCH) begin
            band_search_entry = cycle;
            if (log_events) $display("    cycle %0d: band search", cycle);
        end
        if (state == STATE_FINE_SEARCH && last_state != STATE_FINE_SEARCH) begin
            fine_search_entry = cycle;
            if (log_events) $display("    cycle %0d: fine search, band %0d", cycle, dut.u_search.band);
        end
        if (state == STATE_HOLD && last_state != STATE_HOLD) begin
            hold_entry = cycle;
            if (log_events) $display("    cycle %0d: hold, cal_fail %0d", cycle, cal_fail);
        end
        if (locked && !last_locked) begin
            lock_entry = cycle;
            if (log_events) $display("    cycle %0d: locked", cycle);
        end
        if (!locked && last_locked && en && cycle != preset_edge) begin
            lock_lost = cycle;
            lost_locks = lost_locks + 1;
            if (log_events) $display("    cycle %0d: lock lost", cycle);
        end
        last_state  = state;
        last_gear   = gear;
        last_locked = locked;
    endtask

    // Check fast_charge against its rule on every edge, and each of its changes against the clock and reset edges
    int      fast_edges = 0;
    int      fast_misses = 0;
    int      fast_strays = 0;
    int      running_edges = 0;
    int      running_high = 0;
    realtime clock_edge_at = -1.0;
    realtime reset_edge_at = -1.0;

    function automatic bit fast_expected();
        int units;
        units = (dut.u_sequencer.bias_wait > 8'd1) ? dut.u_sequencer.bias_wait - 1 : 1;
        return state_now() == STATE_RESET || (state_now() == STATE_BIAS_WAIT && dut.u_sequencer.wait_count < units);
    endfunction

    always @(posedge clk_ref) begin
        clock_edge_at = $realtime;
        #1;
        if (!$isunknown(state_now())) begin
            fast_edges = fast_edges + 1;
            if (fast_charge !== fast_expected()) fast_misses = fast_misses + 1;
            if (state_now() != STATE_RESET && state_now() != STATE_BIAS_WAIT) begin
                running_edges = running_edges + 1;
                if (fast_charge !== 1'b0) running_high = running_high + 1;
            end
        end
    end

    always @(negedge rst_n) reset_edge_at = $realtime;

    always @(fast_charge)
        if ($realtime != clock_edge_at && $realtime != reset_edge_at) begin
            fast_strays = fast_strays + 1;
            $display("    fast_charge changed to %b at %.3f ns, away from a clock or reset edge", fast_charge, $realtime);
        end

    // Case bookkeeping
    task automatic begin_case(input string name);
        cases = cases + 1;
        case_failures = 0;
        $display("case %0d: %s", cases, name);
    endtask

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("    FAIL: %s", what);
        end
    endtask

    task automatic end_case();
        if (case_failures == 0) begin
            cases_passed = cases_passed + 1;
            $display("    passed");
        end else begin
            $display("    failed with %0d failures", case_failures);
        end
    endtask

    task automatic clear_events();
        for (int i = 0; i < 4; i++) gear_entry[i] = -1;
        track_entry = -1;
        acquire_entry = -1;
        band_search_entry = -1;
        fine_search_entry = -1;
        hold_entry = -1;
        lock_entry = -1;
        lock_lost = -1;
        lost_locks = 0;
        shift_phase = -1;
        shortest_gear = 1000;
    endtask

    // Stimulus helpers
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk_ref);
        #2;
    endtask

    task automatic reset_dut();
        @(negedge clk_ref);
        rst_n = 1'b0;
        en = 1'b0;
        early_source = SOURCE_MANUAL;
        early = 1'b0;
        wait_cycles(3);
        @(negedge clk_ref);
        rst_n = 1'b1;
        wait_cycles(3);
    endtask

    // Bus transfers, each a setup and an access cycle
    task automatic apb_write(input logic [4:0] address, input logic [31:0] data, output bit error);
        @(negedge clk_ref);
        psel = 1'b1;
        penable = 1'b0;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(negedge clk_ref);
        penable = 1'b1;
        #1;
        error = pslverr;
        check(pready === 1'b1, "pready high in the access phase");
        @(posedge clk_ref);
        #1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [4:0] address, output logic [31:0] data);
        @(negedge clk_ref);
        psel = 1'b1;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = address;
        @(negedge clk_ref);
        penable = 1'b1;
        #1;
        data = prdata;
        check(pready === 1'b1 && pslverr === 1'b0, "a read is ready and never refused");
        @(posedge clk_ref);
        #1;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write_expect(input logic [4:0] address, input logic [31:0] data, input bit refused,
                                input string what);
        bit error;
        apb_write(address, data, error);
        check(error == refused, $sformatf("%s %s", what, refused ? "is refused" : "is accepted"));
    endtask

    function automatic logic [31:0] control_word(input int ndiv, input int prop, input int ki_shift,
                                                 input int wait_cycles_value);
        return (32'(wait_cycles_value) << 16) | (32'(ki_shift) << 12) | (32'(prop) << 8) | 32'(ndiv);
    endfunction

    function automatic logic [31:0] preset_word(input int band_code, input int fine_code, input int gear_code);
        return (32'(gear_code) << 16) | (32'(fine_code) << 8) | 32'(band_code);
    endfunction

    // Load presets through the bus; the preset lands on the edge after the
    // COMMAND write, and a pending model start is applied on that edge
    task automatic apply_preset(input int band_code, input int fine_code, input real integral_lsb,
                                input int gear_code);
        bit error;
        clear_events();
        apb_write(ADDR_PRESET, preset_word(band_code, fine_code, gear_code), error);
        check(!error, "PRESET write accepted");
        apb_write(ADDR_PRESET_INTEGRAL, 32'($rtoi(integral_lsb * 1024.0)), error);
        check(!error, "PRESET_INTEGRAL write accepted");
        apb_write(ADDR_COMMAND, 32'd1, error);
        check(!error, "COMMAND load accepted");
        preset_edge = cycle + 1;
        start_armed = start_pending;
        @(posedge clk_ref);
        #1;
        preset_cycle = cycle;
    endtask

    // Set the target and phase from the next preset. A fixed ratio holds
    // until then, so that a locked loop keeps its lock through the bus writes.
    // Raise en and load a preset 8 cycles later, within BIAS_WAIT
    task automatic start_held_load();
        reset_dut();
        clear_events();
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
        @(negedge clk_ref);
        en = 1'b1;
        wait_cycles(8);
        write_expect(ADDR_PRESET, preset_word(20, 120, 2), 1'b0, "PRESET during BIAS_WAIT");
        write_expect(ADDR_COMMAND, 32'd1, 1'b0, "COMMAND load during BIAS_WAIT");
    endtask

    task automatic start_model(input real target_position, input real phase);
        start_fb_fixed = 1'b0;
        start_source = SOURCE_BBPD;
        start_target = target_position;
        start_phase_ps = phase;
        start_pending = 1'b1;
        start_armed = 1'b0;
    endtask

    // Set the target and phase on the next edge
    task automatic start_model_now(input real target_position, input real phase);
        start_model(target_position, phase);
        start_armed = 1'b1;
        wait_cycles(1);
    endtask

    // Run fb at a fixed ratio and phase, decisions from a pattern. The phase
    // is set a few cycles ahead, so that its step stays out of the counts.
    task automatic start_fixed(input real fb_ratio, input real phase, input int source);
        fb_fixed = 1'b1;
        fixed_ratio = fb_ratio;
        early_source = source;
        start_fb_fixed = 1'b1;
        start_source = source;
        start_target = target;
        start_phase_ps = phase;
        start_pending = 1'b1;
        start_armed = 1'b1;
        wait_cycles(4);
    endtask

    // Add or drop fb pulses in the next reference cycle of a fixed ratio,
    // returning in that cycle
    task automatic slip_fb(input int pulses);
        real kept;
        kept = fixed_ratio;
        @(negedge clk_ref);
        fixed_ratio = kept + pulses;
        @(negedge clk_ref);
        fixed_ratio = kept;
    endtask

    // Drive equal decisions, returning just after the edge that takes the last
    task automatic drive_decisions(input logic value, input int count);
        early_source = SOURCE_MANUAL;
        for (int i = 0; i < count; i++) begin
            @(negedge clk_ref);
            early = value;
            @(posedge clk_ref);
            #1;
        end
    endtask

    // Measure the phase span and the mean code over a window
    task automatic measure_window(input int count, output real span_ps, output real code_error);
        @(posedge clk_ref);
        #1;
        phase_min = phase_ps;
        phase_max = phase_ps;
        code_sum = 0.0;
        code_count = 0;
        wait_cycles(count);
        span_ps = phase_max - phase_min;
        code_error = code_sum / code_count;
    endtask

    // Wait for locked, counting cycles from a given start
    task automatic wait_lock(input int start, input int limit, output int cycles_to_lock);
        int count;
        count = 0;
        while (!locked && count < limit) begin
            @(posedge clk_ref);
            #1;
            count = count + 1;
        end
        #1;
        cycles_to_lock = locked ? cycle - start : -1;
    endtask

    task automatic wait_state(input logic [2:0] state, input int limit);
        int count;
        count = 0;
        while (state_now() != state && count < limit) begin
            @(posedge clk_ref);
            #1;
            count = count + 1;
        end
    endtask

    // Count the edges from now to BIAS_WAIT, to the fall of fast_charge and to the end of the wait,
    // and the edges on which fast_charge was not high before its fall or not low after it
    task automatic time_start(input int limit, output int wait_entry, output int fast_fall, output int wait_end,
                              output int fast_wrong);
        int start;
        start = cycle;
        wait_entry = -1;
        fast_fall = -1;
        wait_end = -1;
        fast_wrong = 0;
        while (wait_end < 0 && cycle - start < limit) begin
            @(posedge clk_ref);
            #1;
            if (wait_entry < 0 && state_now() == STATE_BIAS_WAIT) wait_entry = cycle - start;
            if (fast_fall < 0 && fast_charge === 1'b0)
                fast_fall = cycle - start;
            else if (fast_charge !== (fast_fall < 0))
                fast_wrong = fast_wrong + 1;
            if (wait_entry >= 0 && state_now() != STATE_BIAS_WAIT) wait_end = cycle - start;
        end
    endtask

    // Count the edges from now until fast_charge is high
    task automatic time_rise(input int limit, output int rise);
        int start;
        start = cycle;
        rise = -1;
        while (rise < 0 && cycle - start < limit) begin
            @(posedge clk_ref);
            #1;
            if (fast_charge === 1'b1) rise = cycle - start;
        end
    endtask

    // Icarus reads $isunknown of a concatenation as unknown, so gather the bits first
    function automatic bit outputs_known();
        logic [25:0] outputs;
        outputs = {band, fine, prop_w, prop_up, msel, s, locked, cal_fail, range_limit, fast_charge};
        return !$isunknown(outputs);
    endfunction

    // Expected search results from the stand-in's own curve
    function automatic real count_at(input int band_code, input real code);
        return 256.0 * $exp(K_LSB * (position_at(band_code, code) - target));
    endfunction

    function automatic real target_code(input int band_code);
        return 128.0 + (target - BAND_LSB * band_code - band_offset[band_code] - 128.0) / band_gain[band_code];
    endfunction

    function automatic int nearest_band();
        real best;
        int  found;
        best = 1.0e9;
        found = 0;
        for (int b = 0; b < 64; b++) begin
            real miss;
            miss = count_at(b, 128.0) - 256.0;
            if (miss < 0.0) miss = -miss;
            if (miss <= best) begin
                best = miss;
                found = b;
            end
        end
        return found;
    endfunction

    // Reference filter for the latency case
    real reference_integral;
    real reference_dither;

    task automatic expect_decision(input logic value, input int gear, input bit track,
                                   output int fine_expected);
        real ki;
        int  kp;
        int  coarse;
        ki = track ? KI_LAST_RESET : 0.5 / (1 << gear);
        kp = 16 >> gear;
        reference_integral = reference_integral + (value ? -ki : ki);
        if (reference_integral < 0.0) reference_integral = 0.0;
        if (reference_integral > 255.0 + 1023.0 / 1024.0) reference_integral = 255.0 + 1023.0 / 1024.0;
        coarse = $rtoi(reference_integral);
        if (track) begin
            // First-order dither of the fraction, as the filter does
            reference_dither = reference_dither + (reference_integral - coarse);
            fine_expected = coarse;
            if (reference_dither >= 1.0) begin
                reference_dither = reference_dither - 1.0;
                fine_expected = coarse + 1;
            end
        end else begin
            reference_dither = 0.0;
        end
        if (!track)
            fine_expected = value ? coarse - kp : coarse + kp;
        if (fine_expected < 0) fine_expected = 0;
        if (fine_expected > 255) fine_expected = 255;
    endtask

    // Drive early from a pseudo-random pattern and compare each edge
    task automatic check_latency(input int gear, input bit track, input int count, inout logic [15:0] lfsr);
        int    fine_expected;
        int    mismatches_fine;
        int    mismatches_prop;
        logic  value;
        string label;
        mismatches_fine = 0;
        mismatches_prop = 0;
        early_source = SOURCE_MANUAL;
        for (int i = 0; i < count; i++) begin
            @(negedge clk_ref);
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            value = lfsr[0];
            early = value;
            @(posedge clk_ref);
            #1;
            expect_decision(value, gear, track, fine_expected);
            if (fine != 8'(fine_expected)) mismatches_fine = mismatches_fine + 1;
            if (prop_up != !value) mismatches_prop = mismatches_prop + 1;
        end
        if (track)
            label = "tracking";
        else
            label = $sformatf("gear Kp %0d", 16 >> gear);
        $display("    %s: %0d edges, fine mismatches %0d, prop_up mismatches %0d",
                 label, count, mismatches_fine, mismatches_prop);
        check(mismatches_fine == 0, "fine follows the decision of the same edge");
        check(mismatches_prop == 0, "prop_up follows the decision of the same edge");
    endtask

    // Edge-by-edge record of the weight, integral, decision taken and locked
    localparam int TRACE_EDGES = 200;
    localparam int GEAR_SPAN   = 34;
    localparam int LOCK_SPAN   = 66;

    int trace_weight [0:TRACE_EDGES-1];
    int trace_integral [0:TRACE_EDGES-1];
    bit trace_early [0:TRACE_EDGES-1];
    bit trace_locked [0:TRACE_EDGES-1];

    // Record from the present edge on
    task automatic trace_edges(input int count);
        for (int k = 0; k < count; k++) begin
            if (k > 0) begin
                @(posedge clk_ref);
                #1;
            end
            trace_weight[k] = prop_w;
            trace_integral[k] = dut.u_pi_filter.integral;
            trace_early[k] = early;
            trace_locked[k] = locked;
        end
    endtask

    // Last tracking gear of a weight and Ki
    function automatic int final_gear(input int prop_set, input int ki_set);
        int weight_gear;
        if (prop_set >= 8)
            weight_gear = 0;
        else if (prop_set >= 4)
            weight_gear = 1;
        else if (prop_set >= 2)
            weight_gear = 2;
        else
            weight_gear = 3;
        return (ki_set > weight_gear) ? ki_set : weight_gear;
    endfunction

    function automatic int gear_at(input int k, input int first_gear, input int last_gear);
        int gear;
        gear = first_gear + k / GEAR_SPAN;
        return (gear > last_gear) ? last_gear : gear;
    endfunction

    function automatic int weight_at(input int k, input int prop_set, input int first_gear, input int last_gear);
        int floor_weight;
        floor_weight = 8 >> gear_at(k, first_gear, last_gear);
        return (prop_set > floor_weight) ? prop_set : floor_weight;
    endfunction

    function automatic int ki_at(input int k, input int ki_set, input int first_gear, input int last_gear);
        int gear;
        gear = gear_at(k, first_gear, last_gear);
        return 32 >> ((ki_set < gear) ? ki_set : gear);
    endfunction

    // Compare a trace that starts on a TRACK entry or a preset edge with
    // gears that dither, each GEAR_SPAN edges, and lock LOCK_SPAN edges into
    // the last. The integral at edge k takes the handover of the weight
    // change seen by edge k - 1 and the step of the gear before edge k.
    task automatic check_gears(input int prop_set, input int ki_set, input int weight_entry, input int first_gear,
                               input int last_gear);
        int weight_misses;
        int integral_misses;
        int lock_misses;
        int lock_edge;
        lock_edge = (last_gear - first_gear) * GEAR_SPAN + LOCK_SPAN;
        weight_misses = 0;
        integral_misses = 0;
        lock_misses = 0;
        for (int k = 0; k < TRACE_EDGES; k++) begin
            if (trace_weight[k] != weight_at(k, prop_set, first_gear, last_gear)) weight_misses++;
            if (trace_locked[k] != (k >= lock_edge)) lock_misses++;
            if (k > 0) begin
                int weight_two_back;
                int handover;
                int step;
                weight_two_back = (k == 1) ? weight_entry : weight_at(k - 2, prop_set, first_gear, last_gear);
                handover = 64 * (weight_two_back - weight_at(k - 1, prop_set, first_gear, last_gear));
                step = ki_at(k - 1, ki_set, first_gear, last_gear);
                if (trace_integral[k] - trace_integral[k - 1] != handover + (trace_early[k] ? -step : step))
                    integral_misses++;
            end
        end

        // Report each gear by its first edges
        for (int gear = first_gear; gear <= last_gear; gear++) begin
            int entry;
            entry = (gear - first_gear) * GEAR_SPAN;
            $display("    gear %0d from edge %0d: weight %0d, Ki %0d units, integral %+0d and %+0d on its first edges",
                     gear, entry, trace_weight[entry], ki_at(entry + 1, ki_set, first_gear, last_gear),
                     trace_integral[entry + 1] - trace_integral[entry], trace_integral[entry + 2] - trace_integral[entry + 1]);
        end
        $display("    %0d edges: %0d weights, %0d integral steps and %0d locked levels off, lock expected on edge %0d",
                 TRACE_EDGES, weight_misses, integral_misses, lock_misses, lock_edge);
        check(weight_misses == 0, "the weight follows the gears edge by edge");
        check(integral_misses == 0, "the integral steps by the gear's Ki and takes each weight change's handover");
        check(lock_misses == 0, "locked rises exactly a full window into the last gear");
    endtask

    // Start from reset with en high and wait for the end of the searches
    task automatic cold_start(input real target_position, input real phase);
        reset_dut();
        clear_events();
        start_model_now(target_position, phase);
        @(negedge clk_ref);
        en = 1'b1;
        wait_state(STATE_BAND_SEARCH, BIAS_WAIT_RESET * BIAS_WAIT_UNIT + 100);
        wait_state(STATE_FINE_SEARCH, 3000);
        while (state_now() == STATE_FINE_SEARCH) wait_cycles(1);
    endtask

    // Cold start and check the search against the stand-in's curve
    task automatic check_search(input real target_position, input real phase, output int searched_band,
                                output int searched_fine);
        int  expected_band;
        real expected_code;
        int  start;
        expected_band = 0;
        start = cycle;
        target = target_position;
        expected_band = nearest_band();
        cold_start(target_position, phase);
        searched_band = band;
        searched_fine = fine;
        expected_code = target_code(band);
        $display("    target %.1f: band %0d (nearest at code 128: %0d), fine %0d for code %.1f, searches %0d cycles",
                 target_position, band, expected_band, fine, expected_code, band_search_entry >= 0 ?
                 cycle - band_search_entry : -1);
        check(state_now() == STATE_ACQUIRE, "the searches end in ACQUIRE");
        check(band == 6'(expected_band), "band search keeps the band nearest the target at code 128");
        check(fine >= expected_code - 12.0 && fine <= expected_code + 12.0,
              "fine search ends within 12 LSB of the target code");
        check(dut.u_pi_filter.integral == {fine, 10'd0}, "integral loaded from the found code");
    endtask

    // Cases
    initial begin
        int          cycles_to_lock;
        real         span;
        real         code_error;
        real         worst_span;
        int          worst;
        int          over_budget;
        int          covered;
        int          start;
        int          runs;
        int          searched_band;
        int          searched_fine;
        int          written;
        int          mismatches;
        int          wait_entry;
        int          fast_fall;
        int          wait_end;
        int          fast_wrong;
        int          fast_rise;
        int          running_before;
        int          running_high_before;
        bit          error;
        logic [15:0] lfsr;
        logic [31:0] value;
        logic [31:0] control_before;
        logic [31:0] preset_before;
        logic [31:0] integral_before;
        logic [2:0]  state_before;
        logic [5:0]  band_before;

        for (int b = 0; b < 64; b++) begin
            band_offset[b] = 0.0;
            band_gain[b] = 1.0;
        end

        // Reset values
        begin_case("reset values and register defaults");
        @(negedge clk_ref);
        rst_n = 1'b0;
        wait_cycles(2);
        check(outputs_known(), "outputs known while reset is asserted");
        check(band == 6'd32 && fine == 8'd128 && prop_up == 1'b0 && locked == 1'b0,
              "band 32, fine 128, prop_up 0, locked 0 in reset");
        check(prop_w == 4'd8, "prop_w drives the first tracking gear's 8 eighths in reset");
        check(4 * (3 + msel) + s == 19, "divider set to N = 19 in reset");
        check(cal_fail == 1'b0 && range_limit == 1'b0, "cal_fail and range_limit low");
        check(fast_charge === 1'b1, "fast_charge high while reset is asserted");
        reset_dut();
        check(outputs_known(), "outputs known after reset is released");
        check(state_now() == STATE_RESET, "sequencer holds RESET while en is low");
        check(fast_charge === 1'b1, "fast_charge high in RESET while en is low");
        apb_read(ADDR_CONTROL, value);
        $display("    CONTROL %08h", value);
        check(value == 32'h0003_2213 && value == control_word(19, 2, 2, BIAS_WAIT_RESET),
              "CONTROL reads ndiv 19, prop_w 2, ki_track 2, bias_wait 2");
        apb_read(ADDR_PRESET, value);
        check(value == preset_word(32, 128, 0), "PRESET reads band 32, fine 128, gear 0");
        apb_read(ADDR_PRESET_INTEGRAL, value);
        check(value == 32'(128 << 10), "PRESET_INTEGRAL reads 128.0");
        apb_read(ADDR_STATUS, value);
        $display("    STATUS %08h", value);
        check(value == {8'd0, 8'd128, 2'd0, 6'd32, 4'(STATE_RESET), 4'd0}, "STATUS reads RESET, band 32, fine 128");
        apb_read(ADDR_INTEGRAL, value);
        check(value == 32'(128 << 10), "INTEGRAL reads 128.0");
        apb_read(ADDR_COMMAND, value);
        check(value == 32'd0, "COMMAND reads zero");
        apb_read(ADDR_UNMAPPED, value);
        check(value == 32'd0, "an unmapped address reads zero");
        end_case();

        // Divide ratio mapping
        begin_case("divide ratio through CONTROL");
        written = 19;
        for (int n = 12; n <= 20; n++) begin
            int expected;
            bit refused;
            refused = n < 13 || n > 19;
            apb_write(ADDR_CONTROL, control_word(n, 8, 0, BIAS_WAIT_RESET), error);
            wait_cycles(1);
            expected = refused ? written : n;
            $display("    ndiv %0d: pslverr %0d, msel %0d, s %0d, N %0d", n, error, msel, s, 4 * (3 + msel) + s);
            check(error == refused, $sformatf("ndiv %0d %s", n, refused ? "refused" : "accepted"));
            check(4 * (3 + msel) + s == expected, $sformatf("N = 4M + S after writing ndiv %0d", n));
            if (!refused) written = n;
        end
        apb_write(ADDR_CONTROL, control_word(19, 8, 0, BIAS_WAIT_RESET), error);
        end_case();

        // Refusals with en low, and the accepted edges of every field
        begin_case("refused writes change nothing while idle; edge values are accepted");
        apb_write(ADDR_STATUS, 32'h8, error);
        apb_read(ADDR_CONTROL, control_before);
        apb_read(ADDR_PRESET, preset_before);
        apb_read(ADDR_PRESET_INTEGRAL, integral_before);
        write_expect(ADDR_COMMAND, 32'd1, 1'b1, "COMMAND load with en low");
        wait_cycles(2);
        check(state_now() == STATE_RESET && band == 6'd32 && fine == 8'd128, "a refused load starts nothing");
        apb_read(ADDR_STATUS, value);
        check(value[3] == 1'b1, "STATUS.refused set by the refused write");
        write_expect(ADDR_STATUS, 32'h0, 1'b0, "a STATUS write of 0");
        apb_read(ADDR_STATUS, value);
        check(value[3] == 1'b1, "STATUS.refused holds under a write of 0");
        write_expect(ADDR_STATUS, 32'h8, 1'b0, "a STATUS write of 1 to bit 3");
        apb_read(ADDR_STATUS, value);
        check(value[3] == 1'b0, "STATUS.refused clears on a write of 1");
        write_expect(ADDR_COMMAND, 32'd0, 1'b0, "COMMAND without load, en low");
        write_expect(ADDR_CONTROL, control_word(19, 0, 0, BIAS_WAIT_RESET), 1'b1, "CONTROL with prop_w 0");
        write_expect(ADDR_CONTROL, control_word(19, 0, 3, BIAS_WAIT_RESET), 1'b1, "CONTROL with prop_w 0 and ki_track 3");
        write_expect(ADDR_PRESET, preset_word(64, 10, 0), 1'b1, "PRESET with band 64");
        write_expect(ADDR_PRESET, preset_word(10, 10, 5), 1'b1, "PRESET with gear 5");
        write_expect(ADDR_PRESET, preset_word(255, 10, 7), 1'b1, "PRESET with band 255 and gear 7");
        write_expect(ADDR_PRESET_INTEGRAL, 32'h0004_0000, 1'b1, "PRESET_INTEGRAL with bit 18 set");
        write_expect(ADDR_PRESET_INTEGRAL, 32'h8000_0000, 1'b1, "PRESET_INTEGRAL with bit 31 set");
        apb_read(ADDR_CONTROL, value);
        check(value == control_before, "CONTROL unchanged by refused writes");
        apb_read(ADDR_PRESET, value);
        check(value == preset_before, "PRESET unchanged by refused writes");
        apb_read(ADDR_PRESET_INTEGRAL, value);
        check(value == integral_before, "PRESET_INTEGRAL unchanged by refused writes");
        write_expect(ADDR_CONTROL, control_word(13, 1, 3, 1), 1'b0, "CONTROL with ndiv 13, prop_w 1, ki_track 3, bias_wait 1");
        apb_read(ADDR_CONTROL, value);
        check(value == control_word(13, 1, 3, 1), "CONTROL takes ndiv 13, prop_w 1, ki_track 3, bias_wait 1");
        write_expect(ADDR_CONTROL, control_word(13, 1, 3, 0), 1'b0, "CONTROL with bias_wait 0");
        apb_read(ADDR_CONTROL, value);
        check(value == control_word(13, 1, 3, 0), "CONTROL takes bias_wait 0");
        write_expect(ADDR_CONTROL, control_word(19, 15, 2, 255), 1'b0, "CONTROL with ndiv 19, prop_w 15, ki_track 2, bias_wait 255");
        apb_read(ADDR_CONTROL, value);
        check(value == control_word(19, 15, 2, 255), "CONTROL takes ndiv 19, prop_w 15, ki_track 2, bias_wait 255");
        check(prop_w == 4'd15, "prop_w drives 15 eighths while idle");

        // Bits outside the fields are dropped and read back as zero
        write_expect(ADDR_CONTROL, control_word(16, 4, 1, 64) | 32'hFF00_C0E0, 1'b0, "CONTROL with every spare bit set");
        apb_read(ADDR_CONTROL, value);
        check(value == control_word(16, 4, 1, 64), "spare CONTROL bits read as zero");
        check(prop_w == 4'd8, "prop_w 4 drives the first tracking gear's 8 eighths");
        write_expect(ADDR_PRESET, preset_word(63, 255, 4), 1'b0, "PRESET with band 63, fine 255 and gear 4");
        apb_read(ADDR_PRESET, value);
        check(value == preset_word(63, 255, 4), "PRESET takes band 63, fine 255, gear 4");
        write_expect(ADDR_PRESET_INTEGRAL, 32'h0003_FFFF, 1'b0, "PRESET_INTEGRAL of 255.999");
        apb_read(ADDR_PRESET_INTEGRAL, value);
        check(value == 32'h0003_FFFF, "PRESET_INTEGRAL takes 255.999");
        write_expect(ADDR_INTEGRAL, 32'h0, 1'b0, "a write to the read-only INTEGRAL");
        apb_read(ADDR_INTEGRAL, value);
        check(value == 32'(128 << 10), "INTEGRAL unchanged by a write");
        write_expect(ADDR_CONTROL, control_word(19, 8, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL back to its reset values");
        apb_write(ADDR_STATUS, 32'h8, error);
        end_case();

        // Start-up wait and both searches
        begin_case("bias wait, then band and fine search from a cold start");
        reset_dut();
        clear_events();
        log_events = 1'b1;
        target = BAND_LSB * 37.0 + 150.3;
        start_model_now(target, -2000.0);
        @(negedge clk_ref);
        en = 1'b1;
        start = cycle;
        mismatches = 0;
        while (state_now() != STATE_BAND_SEARCH && cycle - start < BIAS_WAIT_RESET * BIAS_WAIT_UNIT + 100) begin
            @(posedge clk_ref);
            #1;
            if (state_now() == STATE_BIAS_WAIT && !(fine == 8'd128 && band == 6'd32 && prop_up == 1'b0))
                mismatches = mismatches + 1;
        end
        $display("    BAND_SEARCH entered %0d cycles after en", cycle - start);
        check(mismatches == 0, "fine 128, band 32 and prop_up 0 through BIAS_WAIT");
        check(cycle - start == EN_SYNC_CYCLES + 1 + BIAS_WAIT_RESET * BIAS_WAIT_UNIT,
              "two cycles through the en synchroniser, RESET for one cycle, then 128 cycles of BIAS_WAIT");
        wait_cycles(2);
        check(band == 6'd32 && fine == 8'd128, "first band trial is band 32 at code 128");
        wait_cycles(16 + 256 + 2);
        check(fine == 8'd128 && (band == 6'd48 || band == 6'd16), "second band trial is band 48 or 16 at code 128");
        log_events = 1'b0;
        end_case();

        begin_case("BIAS_WAIT lasts bias_wait units of 64 cycles, and one cycle at bias_wait 0");
        for (int trial = 0; trial < 4; trial++) begin
            int units;
            int expected;
            units = (trial == 2) ? 255 : (trial == 3) ? 0 : 1;
            expected = (units == 0) ? EN_SYNC_CYCLES + 2 : EN_SYNC_CYCLES + 1 + units * BIAS_WAIT_UNIT;
            reset_dut();
            clear_events();
            start_model_now(target, 0.0);
            write_expect(ADDR_CONTROL, control_word(19, 1, 3, units), 1'b0, $sformatf("CONTROL with bias_wait %0d", units));
            @(negedge clk_ref);
            en = 1'b1;

            // Drop en 40 cycles into the first unit and raise it again
            if (trial == 1) begin
                wait_cycles(EN_SYNC_CYCLES + 1 + 40);
                check(state_now() == STATE_BIAS_WAIT, "BIAS_WAIT 40 cycles into its first unit");
                @(negedge clk_ref);
                en = 1'b0;
                wait_cycles(EN_SYNC_CYCLES + 1);
                check(state_now() == STATE_RESET, "en low within a unit returns to RESET");
                @(negedge clk_ref);
                en = 1'b1;
            end

            start = cycle;
            wait_state(STATE_BAND_SEARCH, units * BIAS_WAIT_UNIT + 100);
            if (trial == 1)
                $display("    bias_wait %0d, en low within a unit: BAND_SEARCH entered %0d cycles after en rose again",
                         units, cycle - start);
            else
                $display("    bias_wait %0d: BAND_SEARCH entered %0d cycles after en", units, cycle - start);
            check(cycle - start == expected,
                  $sformatf("en synchroniser, RESET for one cycle, then %0d cycles of BIAS_WAIT", expected - EN_SYNC_CYCLES - 1));
        end
        end_case();

        begin_case("fast_charge is high in reset, in RESET and through every unit of BIAS_WAIT but the last");
        reset_dut();
        mismatches = 0;
        for (int k = 0; k < 20; k++) begin
            wait_cycles(1);
            if (fast_charge !== 1'b1 || state_now() != STATE_RESET) mismatches = mismatches + 1;
        end
        check(mismatches == 0, "fast_charge high on 20 edges in RESET with en low");

        // Time a start from en rising at the reset bias_wait
        @(negedge clk_ref);
        en = 1'b1;
        time_start(BIAS_WAIT_RESET * BIAS_WAIT_UNIT + 100, wait_entry, fast_fall, wait_end, fast_wrong);
        $display("    en rising, bias_wait %0d: BIAS_WAIT on edge %0d, fast_charge falls on edge %0d, the wait ends on edge %0d",
                 BIAS_WAIT_RESET, wait_entry, fast_fall, wait_end);
        check(wait_entry == EN_SYNC_CYCLES + 1, "BIAS_WAIT after the en synchroniser and a cycle of RESET");
        check(fast_fall == wait_entry + (BIAS_WAIT_RESET - 1) * BIAS_WAIT_UNIT, "fast_charge falls exactly as the last unit of BIAS_WAIT starts");
        check(wait_end == wait_entry + BIAS_WAIT_RESET * BIAS_WAIT_UNIT, "the wait ends a unit after fast_charge falls");
        check(fast_wrong == 0, "fast_charge high before its fall and low after it");
        wait_cycles(20);
        check(state_now() == STATE_BAND_SEARCH && fast_charge === 1'b0, "fast_charge low in BAND_SEARCH");

        // Assert reset between edges, where only the asynchronous set can raise fast_charge
        @(posedge clk_ref);
        #5;
        start = cycle;
        rst_n = 1'b0;
        #1;
        check(fast_charge === 1'b1 && cycle == start, "fast_charge rises as reset is asserted, before the next edge");
        wait_cycles(3);
        check(fast_charge === 1'b1, "fast_charge held high in reset with en high");

        // Time a start from the reset's release with en already high
        @(negedge clk_ref);
        rst_n = 1'b1;
        time_start(BIAS_WAIT_RESET * BIAS_WAIT_UNIT + 100, wait_entry, fast_fall, wait_end, fast_wrong);
        $display("    reset released with en high: BIAS_WAIT on edge %0d, fast_charge falls on edge %0d, the wait ends on edge %0d",
                 wait_entry, fast_fall, wait_end);
        check(wait_entry == RESET_SYNC_CYCLES + EN_SYNC_CYCLES + 1,
              "BIAS_WAIT after the reset and en synchronisers and a cycle of RESET");
        check(fast_fall == wait_entry + (BIAS_WAIT_RESET - 1) * BIAS_WAIT_UNIT, "fast_charge falls exactly as the last unit of BIAS_WAIT starts");
        check(wait_end == wait_entry + BIAS_WAIT_RESET * BIAS_WAIT_UNIT, "the wait ends a unit after fast_charge falls");
        check(fast_wrong == 0, "fast_charge high before its fall and low after it");

        // Drop en in lock
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
        apply_preset(20, 120, 120.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        check(locked && fast_charge === 1'b0, "fast_charge low in lock");
        @(negedge clk_ref);
        en = 1'b0;
        time_rise(10, fast_rise);
        $display("    en falling in lock: fast_charge rises on edge %0d", fast_rise);
        check(fast_rise == EN_SYNC_CYCLES + 1 && state_now() == STATE_RESET,
              "fast_charge rises with the return to RESET, 3 edges after en falls");

        // Drop en in the last unit, and again in the first
        @(negedge clk_ref);
        en = 1'b1;
        wait_cycles(EN_SYNC_CYCLES + 1 + (BIAS_WAIT_RESET - 1) * BIAS_WAIT_UNIT + 10);
        check(state_now() == STATE_BIAS_WAIT && fast_charge === 1'b0, "fast_charge low in the last unit");
        @(negedge clk_ref);
        en = 1'b0;
        time_rise(10, fast_rise);
        check(fast_rise == EN_SYNC_CYCLES + 1 && state_now() == STATE_RESET,
              "en low in the last unit raises fast_charge with the return to RESET");
        @(negedge clk_ref);
        en = 1'b1;
        wait_cycles(EN_SYNC_CYCLES + 1 + 40);
        @(negedge clk_ref);
        en = 1'b0;
        wait_cycles(EN_SYNC_CYCLES + 1);
        check(state_now() == STATE_RESET && fast_charge === 1'b1, "en low in the first unit keeps fast_charge high");
        @(negedge clk_ref);
        en = 1'b1;
        time_start(BIAS_WAIT_RESET * BIAS_WAIT_UNIT + 100, wait_entry, fast_fall, wait_end, fast_wrong);
        check(wait_entry == EN_SYNC_CYCLES + 1 && fast_fall == wait_entry + (BIAS_WAIT_RESET - 1) * BIAS_WAIT_UNIT
              && wait_end == wait_entry + BIAS_WAIT_RESET * BIAS_WAIT_UNIT && fast_wrong == 0,
              "en high again starts the whole wait afresh");

        // Shorten the wait to one unit and to none
        for (int units = 1; units >= 0; units--) begin
            reset_dut();
            write_expect(ADDR_CONTROL, control_word(19, 2, 2, units), 1'b0, $sformatf("CONTROL with bias_wait %0d", units));
            @(negedge clk_ref);
            en = 1'b1;
            time_start(BIAS_WAIT_UNIT + 100, wait_entry, fast_fall, wait_end, fast_wrong);
            $display("    bias_wait %0d: BIAS_WAIT on edge %0d, fast_charge falls on edge %0d, the wait ends on edge %0d",
                     units, wait_entry, fast_fall, wait_end);
            check(wait_entry == EN_SYNC_CYCLES + 1 && wait_end == wait_entry + ((units == 0) ? 1 : BIAS_WAIT_UNIT),
                  $sformatf("BIAS_WAIT lasts %0d cycles", (units == 0) ? 1 : BIAS_WAIT_UNIT));
            check(fast_fall == wait_end && fast_wrong == 0, "fast_charge falls on the edge that ends the wait");
        end
        end_case();

        begin_case("a preset load during BIAS_WAIT is held to the wait's end, and en low drops it");
        for (int gear_code = 2; gear_code <= 4; gear_code += 2) begin
            reset_dut();
            clear_events();
            start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
            @(negedge clk_ref);
            en = 1'b1;
            start = cycle;

            // Land COMMAND.load 14 cycles after en
            wait_cycles(8);
            write_expect(ADDR_PRESET, preset_word(20, 120, gear_code), 1'b0, "PRESET during BIAS_WAIT");
            write_expect(ADDR_PRESET_INTEGRAL, 32'($rtoi(120.5 * 1024.0)), 1'b0, "PRESET_INTEGRAL during BIAS_WAIT");
            write_expect(ADDR_COMMAND, 32'd1, 1'b0, "COMMAND load during BIAS_WAIT");
            written = cycle - start;
            check(written == 14, "COMMAND written 14 cycles after en");
            wait_cycles(1);
            check(state_now() == STATE_BIAS_WAIT && dut.u_sequencer.preset_held, "the load is held in BIAS_WAIT");

            // Run out the wait, which must keep the filter cleared
            mismatches = 0;
            while ((state_now() == STATE_RESET || state_now() == STATE_BIAS_WAIT)
                   && cycle - start < BIAS_WAIT_RESET * BIAS_WAIT_UNIT + 100) begin
                @(posedge clk_ref);
                #1;
                if (state_now() == STATE_BIAS_WAIT && !(fine == 8'd128 && band == 6'd32 && prop_up == 1'b0))
                    mismatches = mismatches + 1;
            end
            $display("    gear %0d: COMMAND written %0d cycles after en, preset taken %0d cycles after en in state %0d",
                     gear_code, written, cycle - start, state_now());
            check(mismatches == 0, "fine 128, band 32 and prop_up 0 through BIAS_WAIT with a load held");
            check(cycle - start == EN_SYNC_CYCLES + 1 + BIAS_WAIT_RESET * BIAS_WAIT_UNIT,
                  "the held load taken on the edge that ends BIAS_WAIT");
            if (gear_code == 4)
                check(state_now() == STATE_TRACK && dut.u_sequencer.gear == 2'd3, "preset gear 4 starts in TRACK");
            else
                check(state_now() == STATE_ACQUIRE && dut.u_sequencer.gear == 2'(gear_code),
                      $sformatf("preset gear %0d starts ACQUIRE in that gear", gear_code));
            check(band == 6'd20 && fine == 8'd120 && dut.u_pi_filter.integral == 18'($rtoi(120.5 * 1024.0)),
                  "preset band, fine and integral loaded as the wait ends");
            check(!dut.u_sequencer.preset_held, "the held load is cleared once taken");
            wait_cycles(8);
            check(band_search_entry < 0 && fine_search_entry < 0, "neither search ran");
        end

        // Rewrite PRESET after the load, within the wait
        start_held_load();
        write_expect(ADDR_PRESET, preset_word(24, 60, 1), 1'b0, "a second PRESET after the load, within the wait");
        wait_state(STATE_ACQUIRE, BIAS_WAIT_RESET * BIAS_WAIT_UNIT + 100);
        $display("    PRESET rewritten after the load: ACQUIRE at band %0d, fine %0d, gear %0d", band, fine,
                 dut.u_sequencer.gear);
        check(band == 6'd24 && fine == 8'd60 && dut.u_sequencer.gear == 2'd1 && band_search_entry < 0,
              "the held load takes the PRESET written last");

        // Drop a held load with en low
        start_held_load();
        wait_cycles(20);
        check(state_now() == STATE_BIAS_WAIT && dut.u_sequencer.preset_held, "the load is held in BIAS_WAIT");
        @(negedge clk_ref);
        en = 1'b0;
        wait_cycles(EN_SYNC_CYCLES + 1);
        check(state_now() == STATE_RESET && !dut.u_sequencer.preset_held, "en low returns to RESET and drops the load");
        @(negedge clk_ref);
        en = 1'b1;
        start = cycle;
        while ((state_now() == STATE_RESET || state_now() == STATE_BIAS_WAIT)
               && cycle - start < BIAS_WAIT_RESET * BIAS_WAIT_UNIT + 100)
            wait_cycles(1);
        $display("    load dropped: state %0d entered %0d cycles after en rose again", state_now(), cycle - start);
        check(state_now() == STATE_BAND_SEARCH && cycle - start == EN_SYNC_CYCLES + 1 + BIAS_WAIT_RESET * BIAS_WAIT_UNIT,
              "en high again runs the whole BIAS_WAIT into BAND_SEARCH");
        wait_cycles(2);
        check(band == 6'd32 && fine == 8'd128 && acquire_entry < 0, "the band search starts at band 32, code 128");
        end_case();

        begin_case("searches land on the nearest band and within 12 LSB");
        for (int step = 0; step < 6; step++) begin
            check_search(BAND_LSB * (5 + 11 * step) + 60.0 + 27.7 * step, 100.0 * step - 250.0,
                         searched_band, searched_fine);
        end
        end_case();

        begin_case("cold start locks through every gear");
        log_events = 1'b1;
        running_before = running_edges;
        running_high_before = running_high;
        check_search(BAND_LSB * 21.0 + 180.4, -3000.0, searched_band, searched_fine);
        start = cycle;
        wait_lock(start, 2000, cycles_to_lock);
        $display("    locked %0d cycles after the fine search, shortest gear %0d cycles", cycles_to_lock,
                 shortest_gear);
        check(cycles_to_lock > 0, "locked is asserted");
        check(gear_entry[0] >= 0 && gear_entry[1] > gear_entry[0] && gear_entry[2] > gear_entry[1]
              && gear_entry[3] > gear_entry[2] && track_entry > gear_entry[3],
              "gears Kp = 16, 8, 4, 2 in order, then tracking");
        check(shortest_gear >= 16, "every gear lasts at least 16 cycles");
        check(lock_entry - track_entry >= 66, "locked waits for a full window of 64 decisions and the count");
        measure_window(256, span, code_error);
        $display("    limit cycle %.2f ps peak to peak over 256 cycles, mean code %+.4f LSB from the target",
                 span, code_error);
        check(lost_locks == 0 && locked, "lock held for 256 cycles");
        check(span <= LIMIT_CYCLE_SPEC, "limit cycle within 25 ps peak to peak");
        check(code_error > -0.02 && code_error < 0.02, "mean code within 0.02 LSB of the target");
        $display("    fast_charge high on %0d of %0d edges through the searches, ACQUIRE and TRACK",
                 running_high - running_high_before, running_edges - running_before);
        check(running_high == running_high_before && state_now() == STATE_TRACK,
              "fast_charge low through the searches, ACQUIRE and TRACK");
        log_events = 1'b0;
        end_case();

        begin_case("cold start with fb high a third of its period, 60 LSB below code 128");
        duty = 1.0 / 3.0;
        check_search(BAND_LSB * 30.0 + 68.0, 1000.0, searched_band, searched_fine);
        start = cycle;
        wait_lock(start, 2000, cycles_to_lock);
        $display("    locked %0d cycles after the fine search", cycles_to_lock);
        check(cycles_to_lock > 0, "locked is asserted");
        wait_cycles(256);
        check(lost_locks == 0 && locked, "lock held for 256 cycles");
        duty = 0.5;
        end_case();

        // Ends of the range
        begin_case("top band reaches the target only above code 128");
        // f(63, 255) = 1.01 and f(63, 128) = 0.97 of the target
        log_events = 1'b1;
        target = position_at(63, 255.0) - $ln(1.01) / K_LSB;
        $display("    f(63, 255) %.4f, f(63, 128) %.4f of the target", count_at(63, 255.0) / 256.0,
                 count_at(63, 128.0) / 256.0);
        cold_start(target, 0.0);
        check(state_now() == STATE_ACQUIRE && band == 6'd63 && !cal_fail, "band 63 found, no cal_fail");
        check(fine >= target_code(63) - 12.0 && fine <= target_code(63) + 12.0, "fine within 12 LSB");
        start = cycle;
        wait_lock(start, 2000, cycles_to_lock);
        $display("    fine %0d, locked after %0d cycles", fine, cycles_to_lock);
        check(cycles_to_lock > 0, "locked at the top band");
        end_case();

        begin_case("top band 1 % short of the target: calibration cannot succeed");
        target = position_at(63, 255.0) + $ln(1.0 / 0.99) / K_LSB;
        $display("    f(63, 255) %.4f of the target", count_at(63, 255.0) / 256.0);
        cold_start(target, 0.0);
        wait_cycles(4);
        check(state_now() == STATE_HOLD, "HOLD");
        check(cal_fail && !locked, "cal_fail set, locked low");
        check(band == 6'd63 && fine == 8'd255, "held at band 63, code 255");
        apb_read(ADDR_STATUS, value);
        check(value[1] == 1'b1 && value[7:4] == 4'(STATE_HOLD), "STATUS shows cal_fail and HOLD");
        wait_cycles(300);
        check(state_now() == STATE_HOLD && cal_fail, "HOLD and cal_fail stay");
        end_case();

        begin_case("bottom band reached through the adjacent band");
        // f(0, 0) = 0.99 of the target: the band search ends at band 1, whose code 0 is still fast
        target = position_at(0, 0.0) + $ln(1.0 / 0.99) / K_LSB;
        $display("    f(0, 0) %.4f, f(1, 0) %.4f of the target", count_at(0, 0.0) / 256.0, count_at(1, 0.0) / 256.0);
        cold_start(target, 0.0);
        check(state_now() == STATE_ACQUIRE && band == 6'd0 && !cal_fail, "band 0 found, no cal_fail");
        check(fine >= target_code(0) - 12.0 && fine <= target_code(0) + 12.0, "fine within 12 LSB");
        start = cycle;
        wait_lock(start, 2000, cycles_to_lock);
        $display("    fine %0d, locked after %0d cycles", fine, cycles_to_lock);
        check(cycles_to_lock > 0, "locked at the bottom band");
        end_case();

        begin_case("bottom band 1 % fast at code 0: calibration cannot succeed");
        target = position_at(0, 0.0) - $ln(1.01) / K_LSB;
        $display("    f(0, 0) %.4f of the target", count_at(0, 0.0) / 256.0);
        cold_start(target, 0.0);
        wait_cycles(4);
        check(state_now() == STATE_HOLD && cal_fail && !locked, "HOLD with cal_fail");
        // Codes 0 and 1 lie 0.08 counts apart, under the count's resolution, and the search keeps
        // the measured code nearest the target, so either may be held
        check(band == 6'd0 && fine <= 8'd1, "held at band 0, code 0 or 1");
        end_case();

        begin_case("cal_fail clears on a preset and on en low");
        apply_preset(20, 100, 100.0, 0);
        check(state_now() == STATE_ACQUIRE && !cal_fail && band == 6'd20, "a preset leaves HOLD and clears cal_fail");
        target = position_at(0, 0.0) - $ln(1.01) / K_LSB;
        cold_start(target, 0.0);
        wait_cycles(4);
        check(cal_fail, "cal_fail set again");
        @(negedge clk_ref);
        en = 1'b0;
        wait_cycles(EN_SYNC_CYCLES + 1);
        check(state_now() == STATE_RESET && !cal_fail, "en low returns to RESET and clears cal_fail");
        end_case();

        begin_case("adjacent band tried when the nearest band misses");
        // Band 40 has half the fine span and band 41 is offset with a wider
        // span, so band 40 is nearer at code 128 but cannot reach the target,
        // and band 41 can
        band_gain[40] = 0.5;
        band_offset[41] = 90.0;
        band_gain[41] = 1.5;
        target = position_at(40, 128.0) + 100.0;
        $display("    count at code 128: band 40 %.1f, band 41 %.1f; band 40 at code 255 %.1f",
                 count_at(40, 128.0), count_at(41, 128.0), count_at(40, 255.0));
        cold_start(target, 0.0);
        check(fine_search_entry >= 0, "fine search ran");
        check(state_now() == STATE_ACQUIRE && band == 6'd41 && !cal_fail, "band 41 found after band 40 missed");
        check(fine >= target_code(41) - 12.0 && fine <= target_code(41) + 12.0, "fine within 12 LSB");
        start = cycle;
        wait_lock(start, 2000, cycles_to_lock);
        check(cycles_to_lock > 0, "locked at band 41");
        band_gain[40] = 1.0;
        band_offset[41] = 0.0;
        band_gain[41] = 1.0;
        log_events = 1'b0;
        end_case();

        // Latency from early to fine and prop_up
        begin_case("one cycle from early to fine and prop_up");
        early_source = SOURCE_MANUAL;
        fb_fixed = 1'b1;
        fixed_ratio = 1.0;
        lfsr = 16'hACE1;
        for (int gear = 0; gear < 4; gear++) begin
            apply_preset(20, 90, 90.5, gear);
            // Stay inside the 16-cycle dwell so that the gear holds
            reference_integral = 90.5;
            check_latency(gear, 1'b0, 12, lfsr);
        end
        apply_preset(20, 90, 90.5, 4);
        reference_integral = 90.5;
        reference_dither = 0.0;
        check_latency(0, 1'b1, 48, lfsr);
        check(band == 6'd20, "preset band loaded");
        end_case();

        // Shift to tracking at each limit-cycle phase
        begin_case("shift to tracking at each limit-cycle phase");
        covered = 0;
        worst = 0;
        runs = 0;
        for (int offset = 0; offset < 2; offset++) begin
            for (int step = 0; step < 35; step++) begin
                real integral_start;
                real phase_start;
                real goal;
                integral_start = 120.4 + (offset ? 0.1875 : -0.1875);
                goal = position_at(32, 120.4);
                // Spread the start phases in 1 ps steps over the limit cycle of gear Kp = 2
                phase_start = -16.0 + step;
                start_model(goal, phase_start);
                apply_preset(32, $rtoi(integral_start), integral_start, 3);
                start = cycle;
                wait_lock(start, SPEC_RELOCK, cycles_to_lock);
                if (cycles_to_lock < 0) cycles_to_lock = SPEC_RELOCK + 1;
                wait_cycles(256);
                runs = runs + 1;
                if (shift_phase >= 0) covered = covered | (1 << shift_phase);
                if (cycles_to_lock > worst) worst = cycles_to_lock;
                $display("    integral %+.4f LSB, phase %+6.2f ps: shift at limit-cycle phase %0d, locked after %0d cycles, lock lost %0d times",
                         integral_start - 120.4, phase_start, shift_phase, cycles_to_lock, lost_locks);
                check(cycles_to_lock <= SPEC_RELOCK, "locked within 625 cycles of the preset");
                check(lost_locks == 0 && locked, "no loss of lock after the shift");
            end
        end
        $display("    limit-cycle phases covered: %06b over %0d runs, slowest lock %0d cycles", 6'(covered), runs, worst);
        check(covered == 6'b111111, "the shift met all six limit-cycle phases");
        end_case();

        // Relock with a reference phase error
        begin_case("relock from presets with a 300 ps phase error");
        worst = 0;
        over_budget = 0;
        for (int step = 0; step < 8; step++) begin
            for (int sign = 0; sign < 2; sign++) begin
                real code;
                code = 60.0 + 17.125 * step;
                start_model(position_at(32, code), sign ? 300.0 : -300.0);
                apply_preset(32, $rtoi(code), code, 3);
                start = cycle;
                wait_lock(start, SPEC_RELOCK, cycles_to_lock);
                if (cycles_to_lock < 0) cycles_to_lock = SPEC_RELOCK + 1;
                if (cycles_to_lock > worst) worst = cycles_to_lock;
                if (cycles_to_lock > BUDGET_RELOCK) over_budget = over_budget + 1;
                $display("    target %.3f, phase %+.0f ps: locked after %0d cycles", code,
                         sign ? 300.0 : -300.0, cycles_to_lock);
                check(cycles_to_lock <= SPEC_RELOCK, "locked within 625 cycles (10 us)");
            end
        end
        $display("    slowest relock %0d cycles, %0d of 16 runs over the 320-cycle budget", worst, over_budget);
        end_case();

        // Preset straight into tracking
        begin_case("preset into tracking");
        start_model(position_at(12, 77.45), 5.0);
        apply_preset(12, 77, 77.5, 4);
        check(state_now() == STATE_TRACK, "preset gear 4 starts in TRACK");
        check(band == 6'd12 && fine == 8'd77, "preset band and fine loaded");
        start = cycle;
        wait_lock(start, SPEC_RELOCK, cycles_to_lock);
        $display("    locked after %0d cycles, lock count %0d", cycles_to_lock, dut.u_fb_meter.count);
        check(cycles_to_lock >= 66 && cycles_to_lock <= 130, "locked after a full window and the 64-cycle count");
        end_case();

        // Frequency steps with the stand-in
        // One LSB lies inside the pull-in of an eighth and Ki 1/256 LSB, about 2 LSB in the model. A
        // step of e LSB settles in about e^2 / (2 w Ki) cycles, w being half the weight, so 1 LSB
        // takes about 2,000 cycles and swings the phase by about e^2 / (2 Ki) LSB-cycles on the way.
        begin_case("a 1 LSB step in lock is tracked without a loss of lock");
        log_events = 1'b1;
        wait_cycles(64);
        check(locked, "locked before the steps");
        for (int sign = 0; sign < 2; sign++) begin
            real integral_start;
            real moved;
            real step_lsb;
            step_lsb = sign ? -1.0 : 1.0;
            integral_start = dut.u_pi_filter.integral / 1024.0;
            @(negedge clk_ref);
            target = target + step_lsb;
            wait_cycles(3072);
            measure_window(256, span, code_error);
            moved = dut.u_pi_filter.integral / 1024.0 - integral_start;
            $display("    %+.0f LSB step: integral moved %+.3f LSB, limit cycle %.2f ps, mean code %+.4f LSB",
                     step_lsb, moved, span, code_error);
            check(locked && lost_locks == 0 && state_now() == STATE_TRACK, "lock held through the step");
            check(moved > step_lsb - 0.5 && moved < step_lsb + 0.5, "the integral follows the step");
            check(code_error > -0.02 && code_error < 0.02, "mean code within 0.02 LSB of the new target");
            check(span <= LIMIT_CYCLE_SPEC, "limit cycle within 25 ps peak to peak");
        end
        log_events = 1'b0;
        end_case();

        begin_case("a 1 % step in lock drops lock after one to two fb slips, and the loop locks again");
        log_events = 1'b1;
        for (int sign = 0; sign < 2; sign++) begin
            real theta_step;
            real drift [0:2];
            real slips;
            int  stepped;
            start_model(position_at(12, 77.45), 5.0);
            apply_preset(12, 77, 77.5, 4);
            wait_lock(cycle, SPEC_RELOCK, cycles_to_lock);
            wait_cycles(64);
            check(locked && lost_locks == 0, "locked before the step");

            // Move the stand-in 1 % fast, then 1 % slow, at the same codes
            @(negedge clk_ref);
            target = target - $ln(sign ? 0.99 : 1.01) / K_LSB;
            @(posedge clk_ref);
            #1;
            stepped = cycle;
            theta_step = theta;
            drift = '{0.0, 0.0, 0.0};
            while (locked && cycle - stepped < 400) begin
                wait_cycles(1);
                drift = '{drift[1], drift[2], (theta - theta_step) - (cycle - stepped)};
            end

            // Read the drift two edges before the loss, since the watch sees fb
            // through its synchroniser, and allow the 0.01 cycle it moves an edge
            slips = sign ? -drift[0] : drift[0];
            $display("    %0s 1 %%: lock lost %0d cycles after the step, fb %+.3f cycles from the reference two edges before",
                     sign ? "slow" : "fast", lock_lost - stepped, drift[0]);
            check(!locked && lock_lost > stepped && lock_lost - stepped <= 256, "lock lost within 256 cycles");
            check(slips >= 0.99 && slips <= 2.015, "lock lost after one to two whole slips");
            check(state_now() == STATE_ACQUIRE && dut.u_sequencer.gear == 2'd3 && prop_w == 4'd8,
                  "ACQUIRE in gear Kp = 2 with the first tracking gear's weight");

            wait_lock(lock_lost, 8000, cycles_to_lock);
            $display("    locked again %0d cycles after the loss, band search %0d cycles after the loss",
                     cycles_to_lock, band_search_entry > lock_lost ? band_search_entry - lock_lost : -1);
            check(band_search_entry == lock_lost + 512, "gear Kp = 2 never pulls in 1 %, and BAND_SEARCH follows 512 cycles after the loss");
            check(cycles_to_lock > 0, "lock regained");
            measure_window(256, span, code_error);
            $display("    limit cycle %.2f ps peak to peak, mean code %+.4f LSB from the target", span, code_error);
            check(locked && lost_locks == 1, "lock held after the recovery");
            check(code_error > -0.02 && code_error < 0.02, "mean code within 0.02 LSB of the moved target");
        end
        log_events = 1'b0;
        end_case();

        // Limit cycle across the target fraction
        begin_case("tracking limit cycle across the target fraction");
        worst_span = 0.0;
        for (int step = 0; step < 8; step++) begin
            real code;
            code = 100.0 + step / 8.0;
            start_model(position_at(32, code), 0.0);
            apply_preset(32, $rtoi(code), code, 4);
            wait_cycles(512);
            measure_window(256, span, code_error);
            if (span > worst_span) worst_span = span;
            $display("    code %.3f: limit cycle %.2f ps peak to peak, mean code %+.4f LSB, lock lost %0d times",
                     code, span, code_error, lost_locks);
            check(locked && lost_locks == 0, "locked and held");
            check(span <= LIMIT_CYCLE_SPEC, "limit cycle within 25 ps peak to peak");
        end
        $display("    widest limit cycle %.2f ps peak to peak, budget %.0f ps", worst_span, LIMIT_CYCLE_BUDGET);
        end_case();

        // Lock count at its edges
        begin_case("lock count of 63 and 65 passes, 62 and 66 do not");
        for (int edges = 62; edges <= 66; edges++) begin
            bit good;
            real frac_phase;
            good = edges >= 63 && edges <= 65;
            // Keep every fb edge at least 1/128 of a period from a reference edge
            frac_phase = (edges == 64) ? 0.25 : ((edges == 63 || edges == 65) ? 1.0 / 128.0 : 1.0 / 64.0);
            start_fixed(edges / 64.0, -frac_phase * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
            apply_preset(20, 120, 120.5, 4);
            start = cycle;
            while (cycle - start < 200 && !locked && state_now() == STATE_TRACK) wait_cycles(1);
            $display("    %0d edges in 64 cycles: count %0d, %s after %0d cycles", edges, dut.u_fb_meter.count,
                     locked ? "locked" : (state_now() == STATE_BAND_SEARCH ? "band search" : "neither"),
                     cycle - start);
            check(dut.u_fb_meter.count == 12'(edges), "the window counts every fb edge");
            if (good)
                check(locked && cycle - start == 66, "locked as the first count lands");
            else
                check(!locked && state_now() == STATE_BAND_SEARCH && cycle - start == 66,
                      "BAND_SEARCH as the first count lands, never locked");
        end
        end_case();

        begin_case("the lock count repeats in TRACK");
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
        apply_preset(20, 120, 120.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(200);
        check(locked && state_now() == STATE_TRACK && lost_locks == 0, "locked and tracking over three more counts");

        // Hold lock off with runs of 21, because in lock a count off by two is two slips and acts first
        for (int sign = 0; sign < 2; sign++) begin
            start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_RUNS);
            run_length = 21;
            apply_preset(20, 120, 120.5, 4);
            wait_cycles(200);
            check(!locked && state_now() == STATE_TRACK, "runs of 21 keep TRACK unlocked over three counts");
            fixed_ratio = sign ? 62.0 / 64.0 : 66.0 / 64.0;
            start = cycle;
            while (cycle - start < 200 && state_now() == STATE_TRACK) wait_cycles(1);
            $display("    fb at %0d/64: band search %0d cycles later, count %0d", sign ? 62 : 66, cycle - start,
                     dut.u_fb_meter.count);
            check(state_now() == STATE_BAND_SEARCH && lock_entry < 0, "a count off by two in TRACK starts BAND_SEARCH");
            check(cycle - start <= 2 * 66, "within two counts");
        end
        end_case();

        // Cycle slips at their edge
        begin_case("loss of lock: one fb slip in lock keeps lock, a second drops it");
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
        apply_preset(20, 120, 120.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(40);
        for (int sign = 0; sign < 2; sign++) begin
            int    pulses;
            string what;
            pulses = sign ? -1 : 1;
            what = sign ? "dropped" : "added";
            slip_fb(pulses);
            wait_cycles(100);
            check(locked && lost_locks == sign, $sformatf("one pulse %0s keeps lock", what));

            // Back to the base and one slip again
            slip_fb(-pulses);
            wait_cycles(100);
            slip_fb(pulses);
            wait_cycles(100);
            check(locked && lost_locks == sign, $sformatf("a pulse %0s, taken back and %0s again keeps lock", what, what));

            slip_fb(pulses);
            written = cycle;
            wait_cycles(4);
            $display("    a second pulse %0s: lock lost %0d edges after its cycle began", what, lock_lost - written);
            check(!locked && lock_lost == written + 3, "a second slip drops locked through the synchroniser, 3 edges on");
            check(state_now() == STATE_ACQUIRE && dut.u_sequencer.gear == 2'd3 && prop_w == 4'd8,
                  "ACQUIRE at gear Kp = 2");
            wait_lock(cycle, 300, cycles_to_lock);
            wait_cycles(200);
            check(locked && lost_locks == sign + 1, "lock regained and held, from a new base");
        end

        // Lose lock from the last of four tracking gears
        write_expect(ADDR_CONTROL, control_word(19, 1, 2, BIAS_WAIT_RESET), 1'b0, "CONTROL with prop_w 1 and ki_track 2");
        apply_preset(20, 120, 120.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        check(locked && prop_w == 4'd1, "locked in the last gear at weight 1");
        slip_fb(1);
        slip_fb(1);
        wait_cycles(4);
        check(!locked && state_now() == STATE_ACQUIRE && dut.u_sequencer.gear == 2'd3 && prop_w == 4'd8,
              "two slips return to ACQUIRE at gear Kp = 2 in the first tracking gear");
        wait_lock(cycle, 400, cycles_to_lock);
        $display("    prop_w 1: locked again %0d cycles after the loss at weight %0d", cycle - lock_lost, prop_w);
        check(locked && prop_w == 4'd1 && lock_entry - track_entry == 3 * GEAR_SPAN + LOCK_SPAN,
              "lock regained through every tracking gear");
        write_expect(ADDR_CONTROL, control_word(19, 8, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL back to its reset gains");
        end_case();

        begin_case("loss of lock is armed only while locked");
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_RUNS);
        run_length = 7;
        apply_preset(20, 120, 120.5, 3);
        wait_cycles(10);
        for (int pulse = 0; pulse < 4; pulse++) begin
            slip_fb(1);
            wait_cycles(4);
        end
        wait_cycles(20);
        check(state_now() == STATE_ACQUIRE && dut.u_sequencer.gear == 2'd3 && lock_entry < 0,
              "four pulses added in ACQUIRE change nothing");
        early_source = SOURCE_ALTERNATE;
        wait_state(STATE_TRACK, 100);
        check(state_now() == STATE_TRACK, "TRACK once the decisions alternate");

        // Add two and take them back inside the first count
        wait_cycles(10);
        slip_fb(1);
        slip_fb(1);
        wait_cycles(10);
        slip_fb(-1);
        slip_fb(-1);
        wait_lock(track_entry, 200, cycles_to_lock);
        $display("    locked %0d cycles into TRACK", cycles_to_lock);
        check(cycles_to_lock == 66, "two slips before lock leave lock at 66 cycles into TRACK");
        wait_cycles(200);
        check(locked && lost_locks == 0, "the watch takes its base at lock, after every pulse");
        end_case();

        // Change-count window of the lock detector
        begin_case("lock detector: three sign changes in the window hold lock off, the fourth raises it");
        for (int changes = 3; changes <= 4; changes++) begin
            start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_MANUAL);
            apply_preset(20, 120, 120.5, 4);
            drive_decisions(1'b1, 128);
            for (int k = 1; k <= changes; k++) drive_decisions(k % 2 ? 1'b0 : 1'b1, 1);
            written = cycle;
            drive_decisions(changes % 2 ? 1'b0 : 1'b1, 100);
            $display("    %0d changes after a run of 128: locked %0d edges after the last change", changes,
                     lock_entry >= 0 ? lock_entry - written : -1);
            if (changes < 4)
                check(lock_entry < 0 && state_now() == STATE_TRACK, "three changes in the window hold lock off");
            else
                check(lock_entry == written + 1, "the fourth change raises locked on the next edge");
        end

        // Four changes across 64 decisions lock, across 65 they do not
        for (int first = 20; first <= 21; first++) begin
            start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_MANUAL);
            apply_preset(20, 120, 120.5, 4);
            drive_decisions(1'b1, 128);
            drive_decisions(1'b0, first);
            drive_decisions(1'b1, 21);
            drive_decisions(1'b0, 21);
            drive_decisions(1'b1, 1);
            written = cycle;
            drive_decisions(1'b1, 100);
            $display("    changes across %0d decisions: locked %0d edges after the last change", first + 44,
                     lock_entry >= 0 ? lock_entry - written : -1);
            if (first == 20)
                check(lock_entry == written + 1, "four changes across 64 decisions lock on the edge after the fourth");
            else
                check(lock_entry < 0 && state_now() == STATE_TRACK, "four changes across 65 decisions never lock");
        end

        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_RUNS);
        run_length = 21;
        apply_preset(20, 120, 120.5, 4);
        wait_cycles(500);
        check(lock_entry < 0 && state_now() == STATE_TRACK, "runs of 21 never lock");
        end_case();

        // Gear shifts in ACQUIRE
        begin_case("ACQUIRE shifts on runs of 6 once its 16-cycle dwell is over");
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_RUNS);
        run_length = 6;
        run_left = 0;
        apply_preset(20, 120, 120.5, 0);
        wait_state(STATE_TRACK, 100);
        $display("    gears Kp 8, 4, 2 and tracking %0d, %0d, %0d and %0d cycles after the preset",
                 gear_entry[1] - preset_cycle, gear_entry[2] - preset_cycle, gear_entry[3] - preset_cycle,
                 track_entry - preset_cycle);
        check(gear_entry[1] == preset_cycle + 17 && gear_entry[2] == preset_cycle + 34
              && gear_entry[3] == preset_cycle + 51 && track_entry == preset_cycle + 68,
              "each gear shifts on its 17th edge");
        end_case();

        // Timeout without lock
        begin_case("512-cycle timeout from a preset, from TRACK and from loss of lock");
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_RUNS);
        run_length = 7;
        apply_preset(20, 120, 120.5, 0);
        wait_cycles(511);
        check(state_now() == STATE_ACQUIRE && dut.u_sequencer.gear == 2'd0,
              "runs of 7 hold ACQUIRE in gear Kp = 16 for 511 cycles");
        wait_cycles(1);
        $display("    preset into gear Kp 16: band search %0d cycles after the preset", band_search_entry - preset_cycle);
        check(band_search_entry == preset_cycle + 512, "BAND_SEARCH 512 cycles after the preset");
        run_length = 21;
        apply_preset(20, 120, 120.5, 4);
        wait_cycles(512);
        $display("    preset into TRACK: band search %0d cycles after the preset", band_search_entry - preset_cycle);
        check(lock_entry < 0 && band_search_entry == preset_cycle + 512,
              "runs of 21 never lock, and BAND_SEARCH comes 512 cycles after entering TRACK");
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
        apply_preset(20, 120, 120.5, 3);
        wait_state(STATE_TRACK, 100);
        early_source = SOURCE_RUNS;
        wait_cycles(530);
        $display("    preset into gear Kp 2: tracking %0d cycles after the preset, band search %0d cycles after that",
                 track_entry - preset_cycle, band_search_entry - track_entry);
        check(lock_entry < 0 && band_search_entry == track_entry + 512, "the timer restarts on entering TRACK");
        early_source = SOURCE_ALTERNATE;
        apply_preset(20, 120, 120.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(10);
        run_length = 7;
        slip_fb(1);
        slip_fb(1);
        early_source = SOURCE_RUNS;
        wait_cycles(520);
        $display("    loss of lock from two slips: band search %0d cycles after", band_search_entry - lock_lost);
        check(lock_lost >= 0 && band_search_entry == lock_lost + 512, "BAND_SEARCH 512 cycles after loss of lock");
        end_case();

        // Tracking gears
        begin_case("tracking gears step the weight and Ki down to the programmed gains, with a handover at each change");
        for (int setting = 0; setting < 4; setting++) begin
            int prop_set;
            int ki_set;
            int last;
            int weight_first;
            int weight_last;
            case (setting)
                0: begin prop_set = 12; ki_set = 1; end
                1: begin prop_set = 3; ki_set = 0; end
                2: begin prop_set = 8; ki_set = 3; end
                default: begin prop_set = 1; ki_set = 2; end
            endcase
            last = final_gear(prop_set, ki_set);
            weight_first = weight_at(0, prop_set, 0, last);
            weight_last = weight_at(0, prop_set, last, last);
            $display("    prop_w %0d, ki_track %0d: last gear %0d, weight %0d to %0d", prop_set, ki_set, last,
                     weight_first, weight_last);

            // Write the gains in ACQUIRE, held there by runs of 7
            start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_RUNS);
            run_length = 7;
            apply_preset(20, 120, 120.5, 0);
            write_expect(ADDR_CONTROL, control_word(19, prop_set, ki_set, BIAS_WAIT_RESET), 1'b0,
                         $sformatf("CONTROL with prop_w %0d and ki_track %0d", prop_set, ki_set));
            wait_cycles(2);
            check(prop_w == 4'(weight_first), "ACQUIRE runs the cell at the first tracking gear's weight");

            // Straight into the last gear from a preset, whose integral takes no handover
            start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
            apply_preset(20, 120, 120.5, 4);
            trace_edges(TRACE_EDGES);
            check(trace_integral[0] == 120 * 1024 + 512, "PRESET_INTEGRAL loaded");
            check_gears(prop_set, ki_set, weight_last, last, last);

            // Back to ACQUIRE by a preset, then through every gear
            apply_preset(20, 120, 120.5, 3);
            trace_edges(2);
            check(trace_weight[0] == weight_first && trace_integral[0] == 120 * 1024 + 512
                  && trace_integral[1] - trace_integral[0] == (trace_early[1] ? -64 : 64),
                  "a preset into ACQUIRE takes the first gear's weight and keeps the loaded integral");
            wait_state(STATE_TRACK, 100);
            check(state_now() == STATE_TRACK, "TRACK after the gear's dwell");
            trace_edges(TRACE_EDGES);
            check_gears(prop_set, ki_set, weight_first, 0, last);
        end

        // The stand-in through every tracking gear
        for (int step = 0; step < 2; step++) begin
            real code;
            code = 100.3 + 40.0 * step;
            start_model(position_at(32, code), step ? 300.0 : -300.0);
            apply_preset(32, $rtoi(code), code, 3);
            start = cycle;
            wait_lock(start, SPEC_RELOCK, cycles_to_lock);
            measure_window(256, span, code_error);
            $display("    target %.1f, phase %+.0f ps: locked after %0d cycles at weight %0d, limit cycle %.2f ps, mean code %+.4f LSB",
                     code, step ? 300.0 : -300.0, cycles_to_lock, prop_w, span, code_error);
            check(cycles_to_lock > 0 && cycles_to_lock <= SPEC_RELOCK, "locked within 625 cycles");
            check(locked && lost_locks == 0 && prop_w == 4'd1, "lock held in the last gear");
            check(span <= LIMIT_CYCLE_SPEC, "limit cycle within 25 ps peak to peak");
            check(code_error > -0.02 && code_error < 0.02, "mean code within 0.02 LSB of the target");
        end
        end_case();

        begin_case("a tracking gear holds on 2 sign changes in its first 32 decisions and shifts on 3; only the last locks");
        write_expect(ADDR_CONTROL, control_word(19, 1, 2, BIAS_WAIT_RESET), 1'b0, "CONTROL with prop_w 1 and ki_track 2");
        for (int changes = 2; changes <= 3; changes++) begin
            start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
            apply_preset(20, 120, 120.5, 3);
            wait_state(STATE_TRACK, 100);
            start = cycle;

            // Take a decision on the restart edge unlike the gear's first, a change never counted
            drive_decisions(1'b1, 1);
            drive_decisions(1'b0, 32 - changes);
            for (int k = 1; k <= changes; k++) drive_decisions(k % 2 ? 1'b1 : 1'b0, 1);
            check(cycle == start + 33 && prop_w == 4'd8, "weight 8 through the gear's 32nd decision");
            drive_decisions(changes % 2 ? 1'b1 : 1'b0, 1);
            $display("    %0d changes: weight %0d on the 34th edge of the gear", changes, prop_w);
            if (changes < 3) begin
                check(prop_w == 4'd8, "two changes hold the gear");
                drive_decisions(1'b0, 40);
                check(prop_w == 4'd8 && state_now() == STATE_TRACK, "the gear holds while the decisions do");
            end else begin
                check(prop_w == 4'd4, "three changes shift the gear on the 34th edge");
            end
        end

        // Fill a lock window with runs of 16, which never settle a gear
        for (int setting = 0; setting < 2; setting++) begin
            bit lock_window_seen;
            write_expect(ADDR_CONTROL, setting ? control_word(19, 8, 0, BIAS_WAIT_RESET) : control_word(19, 1, 2, BIAS_WAIT_RESET), 1'b0,
                         setting ? "CONTROL with the reset gains" : "CONTROL with prop_w 1 and ki_track 2");
            start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
            apply_preset(20, 120, 120.5, 3);
            wait_state(STATE_TRACK, 100);
            early_source = SOURCE_RUNS;
            run_length = 16;
            lock_window_seen = 1'b0;
            for (int k = 0; k < 400 && !locked; k++) begin
                wait_cycles(1);
                if (dut.u_lock_detect.lock_ok) lock_window_seen = 1'b1;
            end
            $display("    runs of 16 at prop_w %0d: weight %0d, lock window full of changes %0d, locked %0d cycles into TRACK",
                     setting ? 8 : 1, prop_w, lock_window_seen, locked ? lock_entry - track_entry : -1);
            if (setting == 0)
                check(lock_window_seen && !locked && prop_w == 4'd8 && state_now() == STATE_TRACK,
                      "the first of four gears holds and never locks, though its window holds 4 changes");
            else
                check(locked && prop_w == 4'd8, "with the reset gains the first gear is the last, and runs of 16 lock");
        end
        end_case();

        begin_case("tracking gains written in lock");
        write_expect(ADDR_CONTROL, control_word(19, 8, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL back to its reset gains");
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
        apply_preset(20, 120, 120.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(20);

        // Step a finer weight down a gear on the next edge, the window being full, then a gear every 34 edges
        write_expect(ADDR_CONTROL, control_word(19, 1, 2, BIAS_WAIT_RESET), 1'b0, "CONTROL with prop_w 1 and ki_track 2");
        trace_edges(TRACE_EDGES);
        mismatches = 0;
        for (int k = 0; k < TRACE_EDGES; k++) begin
            int expected;
            expected = (k == 0) ? 8 : 8 >> gear_at(k + GEAR_SPAN - 1, 0, 3);
            if (trace_weight[k] != expected || !trace_locked[k]) mismatches++;
        end
        $display("    prop_w 1 in lock: %0d edges off the steps 8, 4, 2, 1 or unlocked, weight %0d at the end",
                 mismatches, prop_w);
        check(mismatches == 0, "the weight steps 4, 2, 1 on the 1st, 35th and 69th edge, locked throughout");

        // Take a coarser weight, whose last gear lies below the present one, at once and hold it
        write_expect(ADDR_CONTROL, control_word(19, 4, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL with prop_w 4 and ki_track 0");
        trace_edges(TRACE_EDGES);
        mismatches = 0;
        for (int k = 0; k < TRACE_EDGES; k++)
            if (trace_weight[k] != 4 || !trace_locked[k]) mismatches++;
        $display("    prop_w 4 in the last gear of prop_w 1: %0d edges off weight 4 or unlocked", mismatches);
        check(mismatches == 0, "prop_w 4 runs at once and holds, locked throughout");

        write_expect(ADDR_CONTROL, control_word(19, 8, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL back to its reset gains");
        trace_edges(TRACE_EDGES);
        mismatches = 0;
        for (int k = 0; k < TRACE_EDGES; k++)
            if (trace_weight[k] != 8 || !trace_locked[k]) mismatches++;
        check(mismatches == 0, "prop_w 8 runs at once and holds, locked throughout");
        end_case();

        // Rail rule
        begin_case("rails: 256 locked cycles within 4 LSB of a rail step the band");
        log_events = 1'b1;
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
        apply_preset(20, 251, 251.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(255);
        check(state_now() == STATE_TRACK, "still tracking after 255 cycles on the high rail");
        wait_cycles(3);
        $display("    high rail: fine search %0d cycles after lock, band %0d", fine_search_entry - lock_entry, band);
        check(fine_search_entry == lock_entry + 256 && band == 6'd21, "FINE_SEARCH at band 21 after 256 cycles");
        check(!locked && !range_limit, "locked drops, no range_limit");
        apply_preset(20, 3, 3.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(258);
        $display("    low rail: fine search %0d cycles after lock, band %0d", fine_search_entry - lock_entry, band);
        check(fine_search_entry == lock_entry + 256 && band == 6'd19, "FINE_SEARCH at band 19 after 256 cycles");
        apply_preset(20, 250, 250.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(600);
        check(state_now() == STATE_TRACK && locked && band == 6'd20, "fine at 250 and 251 leaves the band alone");
        apply_preset(20, 4, 4.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(600);
        check(state_now() == STATE_TRACK && locked && band == 6'd20, "fine at 4 and 5 leaves the band alone");
        apply_preset(63, 251, 251.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(255);
        check(!range_limit, "no range_limit after 255 cycles");
        wait_cycles(1);
        check(range_limit && locked && state_now() == STATE_TRACK && band == 6'd63,
              "band 63 on the high rail sets range_limit and keeps tracking");
        apb_read(ADDR_STATUS, value);
        check(value[2] == 1'b1, "STATUS shows range_limit");
        apply_preset(0, 3, 3.5, 4);
        check(!range_limit, "a preset clears range_limit");
        wait_lock(cycle, 200, cycles_to_lock);
        wait_cycles(258);
        check(range_limit && locked && state_now() == STATE_TRACK && band == 6'd0,
              "band 0 on the low rail sets range_limit and keeps tracking");

        // Step the band from the last of four tracking gears
        write_expect(ADDR_CONTROL, control_word(19, 1, 2, BIAS_WAIT_RESET), 1'b0, "CONTROL with prop_w 1 and ki_track 2");
        apply_preset(20, 251, 251.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        check(locked && prop_w == 4'd1, "locked in the last gear at weight 1");
        wait_state(STATE_FINE_SEARCH, 300);
        wait_state(STATE_ACQUIRE, 4000);
        $display("    high rail at prop_w 1: fine search %0d cycles after lock, ACQUIRE at band %0d and weight %0d",
                 fine_search_entry - lock_entry, band, prop_w);
        check(fine_search_entry == lock_entry + 256 && band == 6'd21, "FINE_SEARCH at band 21 after 256 cycles");
        check(state_now() == STATE_ACQUIRE && prop_w == 4'd8, "the search ends in ACQUIRE in the first tracking gear");
        write_expect(ADDR_CONTROL, control_word(19, 8, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL back to its reset gains");
        log_events = 1'b0;
        end_case();

        // Refusals while running
        begin_case("refused writes never disturb a locked loop");
        start_fixed(1.0, -0.25 * T_REF_NS * 1000.0, SOURCE_ALTERNATE);
        apply_preset(20, 120, 120.5, 4);
        wait_lock(cycle, 200, cycles_to_lock);
        apb_read(ADDR_CONTROL, control_before);
        apb_read(ADDR_PRESET, preset_before);
        apb_read(ADDR_PRESET_INTEGRAL, integral_before);
        state_before = state_now();
        band_before = band;
        for (int attempt = 0; attempt < 7; attempt++) begin
            case (attempt)
                0: write_expect(ADDR_CONTROL, control_word(12, 8, 0, BIAS_WAIT_RESET), 1'b1, "CONTROL with ndiv 12");
                1: write_expect(ADDR_CONTROL, control_word(20, 8, 0, BIAS_WAIT_RESET), 1'b1, "CONTROL with ndiv 20");
                2: write_expect(ADDR_CONTROL, control_word(21, 8, 0, BIAS_WAIT_RESET), 1'b1, "CONTROL with ndiv 21");
                3: write_expect(ADDR_CONTROL, control_word(13, 0, 2, BIAS_WAIT_RESET), 1'b1, "CONTROL with ndiv 13 and prop_w 0");
                4: write_expect(ADDR_PRESET, preset_word(64, 10, 0), 1'b1, "PRESET with band 64");
                5: write_expect(ADDR_PRESET, preset_word(10, 10, 5), 1'b1, "PRESET with gear 5");
                default: write_expect(ADDR_PRESET_INTEGRAL, 32'h0004_0000, 1'b1, "PRESET_INTEGRAL with bit 18 set");
            endcase
            wait_cycles(2);
            apb_read(ADDR_STATUS, value);
            check(value[3] == 1'b1, "STATUS.refused set");
            apb_write(ADDR_STATUS, 32'h8, error);
        end
        apb_read(ADDR_CONTROL, value);
        check(value == control_before, "CONTROL unchanged");
        apb_read(ADDR_PRESET, value);
        check(value == preset_before, "PRESET unchanged");
        apb_read(ADDR_PRESET_INTEGRAL, value);
        check(value == integral_before, "PRESET_INTEGRAL unchanged");
        check(state_now() == state_before && band == band_before && locked && lost_locks == 0,
              "still locked in TRACK at the same band");
        check(4 * (3 + msel) + s == 19 && prop_w == 4'd8, "divider and prop_w unchanged");
        end_case();

        // A new divide ratio
        begin_case("a new ndiv restarts BAND_SEARCH; the same ndiv does not");
        write_expect(ADDR_CONTROL, control_word(19, 12, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL with the same ndiv and prop_w 12");
        wait_cycles(4);
        check(prop_w == 4'd12 && locked && state_now() == STATE_TRACK, "prop_w follows, still locked");
        write_expect(ADDR_CONTROL, control_word(19, 8, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL back to prop_w 8");
        write_expect(ADDR_CONTROL, control_word(13, 8, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL with ndiv 13");
        written = cycle;
        wait_cycles(1);
        $display("    band search %0d cycles after the write landed, N %0d", band_search_entry - written,
                 4 * (3 + msel) + s);
        check(band_search_entry == written + 1 && !locked, "BAND_SEARCH on the edge after the write, locked low");
        check(4 * (3 + msel) + s == 13, "divider set to N = 13 on the same edge");
        wait_cycles(300);
        check(band != 6'd32, "the search has left band 32");
        write_expect(ADDR_CONTROL, control_word(19, 8, 0, BIAS_WAIT_RESET), 1'b0, "CONTROL with ndiv 19 during the search");
        wait_cycles(3);
        check(state_now() == STATE_BAND_SEARCH && band == 6'd32 && 4 * (3 + msel) + s == 19,
              "the search restarts from band 32 at N = 19");
        end_case();

        // Disable and ignored presets
        begin_case("disable returns to RESET");
        check(fast_charge === 1'b0, "fast_charge low in BAND_SEARCH");
        @(negedge clk_ref);
        en = 1'b0;
        time_rise(EN_SYNC_CYCLES + 1, fast_rise);
        check(state_now() == STATE_RESET, "en low returns to RESET");
        check(fast_rise == EN_SYNC_CYCLES + 1, "fast_charge rises with the return to RESET");
        check(band == 6'd32 && fine == 8'd128 && prop_up == 1'b0 && locked == 1'b0,
              "safe outputs in RESET");
        @(negedge clk_ref);
        en = 1'b1;
        fb_fixed = 1'b0;
        start_model(position_at(5, 50.0), 0.0);
        apply_preset(5, 50, 50.0, 1);
        check(state_now() == STATE_BIAS_WAIT, "a preset written as en rises is held in BIAS_WAIT");
        wait_state(STATE_ACQUIRE, BIAS_WAIT_RESET * BIAS_WAIT_UNIT + 100);
        check(state_now() == STATE_ACQUIRE && dut.u_sequencer.gear == 2'd1 && band == 6'd5 && band_search_entry < 0,
              "the held preset starts gear Kp = 8 in band 5 when the wait ends, without a search");
        end_case();

        // Saturation with forced decisions
        begin_case("fine and integral saturate at the rails without wrapping");
        early_source = SOURCE_MANUAL;
        apply_preset(32, 250, 250.0, 0);
        drive_decisions(1'b0, 40);
        $display("    late decisions: fine %0d, integral %.4f LSB", fine, dut.u_pi_filter.integral / 1024.0);
        check(fine == 8'd255 && dut.u_pi_filter.integral == 18'h3FFFF,
              "fine and integral saturate at the top without wrapping");
        apply_preset(32, 5, 5.0, 0);
        drive_decisions(1'b1, 40);
        $display("    early decisions: fine %0d, integral %.4f LSB", fine, dut.u_pi_filter.integral / 1024.0);
        check(fine == 8'd0 && dut.u_pi_filter.integral == 18'd0,
              "fine and integral saturate at the bottom without wrapping");
        check(!locked, "locked stays low");
        end_case();

        begin_case("fast_charge follows its rule on every edge and changes only on a clock or reset edge");
        $display("    %0d edges: %0d off the rule, %0d changes away from an edge", fast_edges, fast_misses, fast_strays);
        check(fast_misses == 0, "fast_charge high exactly in RESET and in every unit of BIAS_WAIT but the last");
        check(fast_strays == 0, "fast_charge changes only on a clock edge or as reset is asserted");
        end_case();

        // Summary
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("%0d passed, %0d failed", cases_passed, cases - cases_passed);
        if (failures != 0)
            $fatal(1, "logic bench failed");
        $finish;
    end

endmodule
