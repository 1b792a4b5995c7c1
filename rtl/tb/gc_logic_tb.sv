// Loop logic testbench

`timescale 1ns / 1ps

module gc_logic_tb;

    // Reference clock and DCO model
    localparam real T_REF_NS         = 16.0;
    localparam real PERIOD_PER_LSB   = 3.1e-4;
    localparam real STEP_PS          = T_REF_NS * 1000.0 * PERIOD_PER_LSB;
    localparam real HALF_PERIOD_PS   = T_REF_NS * 500.0;
    localparam int  SPEC_RELOCK      = 625;
    localparam int  BUDGET_RELOCK    = 320;
    localparam real LIMIT_CYCLE_SPEC   = 25.0;
    localparam real LIMIT_CYCLE_BUDGET = 10.0;

    // Sequencer state codes, as encoded in gc_sequencer
    localparam logic [2:0] STATE_RESET     = 3'd0;
    localparam logic [2:0] STATE_BIAS_WAIT = 3'd1;
    localparam logic [2:0] STATE_ACQUIRE   = 3'd4;
    localparam logic [2:0] STATE_TRACK     = 3'd5;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        early = 1'b0;
    logic        fb = 1'b0;
    logic [4:0]  ndiv = 5'd19;
    logic        preset_load = 1'b0;
    logic [5:0]  preset_band = 6'd0;
    logic [7:0]  preset_fine = 8'd0;
    logic [17:0] preset_integral = 18'd0;
    logic [2:0]  preset_gear = 3'd0;
    logic [5:0]  band;
    logic [7:0]  fine;
    logic [1:0]  prop_w;
    logic        prop_up;
    logic        msel;
    logic [1:0]  s;
    logic        locked;
    logic        cal_fail;
    logic        range_limit;

    gc_logic dut (.*);

    always #(T_REF_NS / 2.0) clk_ref = !clk_ref;

    // Bookkeeping
    int  cycle = 0;
    int  failures = 0;
    int  cases = 0;
    int  cases_passed = 0;
    int  case_failures = 0;

    // DCO, divider and BBPD model
    bit  model_on = 1'b0;
    real target_code = 128.0;
    real phase_ps = 0.0;
    real code_held = 128.0;
    real phase_min = 0.0;
    real phase_max = 0.0;
    bit  wrap_phase = 1'b1;
    real code_sum = 0.0;
    int  code_count = 0;

    // The BBPD samples the phase at the rising edge and retimes early on
    // the falling edge. code_held is the code that ran during the cycle
    // that just ended, so a decision reaches the DCO one cycle after the
    // logic registers it.
    always @(negedge clk_ref) begin
        if (model_on) begin
            phase_ps = phase_ps - STEP_PS * (code_held - target_code);
            while (wrap_phase && phase_ps >= HALF_PERIOD_PS) phase_ps = phase_ps - 2.0 * HALF_PERIOD_PS;
            while (wrap_phase && phase_ps < -HALF_PERIOD_PS) phase_ps = phase_ps + 2.0 * HALF_PERIOD_PS;
            if (phase_ps < phase_min) phase_min = phase_ps;
            if (phase_ps > phase_max) phase_max = phase_ps;
            code_sum = code_sum + code_held;
            code_count = code_count + 1;
            early <= (phase_ps < 0.0);
        end
        code_held = fine + prop_weight() * prop_up;
    end

    function automatic real prop_weight();
        return 0.5 * prop_w[0] + 1.0 * prop_w[1];
    endfunction

    // Decision history and sequencer events
    logic       sampled_early;
    int         sampled_run = 0;
    logic [2:0] last_state = STATE_RESET;
    logic [1:0] last_gear = 2'd0;
    logic       last_locked = 1'b0;
    int         gear_entry [0:3];
    int         track_entry = -1;
    int         lock_entry = -1;
    int         lost_locks = 0;
    int         shift_phase = -1;
    int         shortest_gear = 1000;
    bit         log_events = 1'b0;

    always @(posedge clk_ref) begin
        cycle <= cycle + 1;
        if (sampled_run > 0 && early == sampled_early)
            sampled_run = sampled_run + 1;
        else
            sampled_run = 1;
        sampled_early = early;
        #1;
        watch_sequencer();
    end

    task automatic watch_sequencer();
        logic [2:0] state;
        logic [1:0] gear;
        state = dut.u_sequencer.state;
        gear  = dut.u_sequencer.gear;
        if (state == STATE_ACQUIRE && (last_state != STATE_ACQUIRE || gear != last_gear)) begin
            if (last_state == STATE_ACQUIRE && cycle - gear_entry[last_gear] < shortest_gear)
                shortest_gear = cycle - gear_entry[last_gear];
            gear_entry[gear] = cycle;
            if (log_events) $display("    cycle %0d: gear Kp %0d", cycle, 16 >> gear);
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
        if (locked && !last_locked) begin
            lock_entry = cycle;
            if (log_events) $display("    cycle %0d: locked", cycle);
        end
        if (!locked && last_locked && en && !preset_load) begin
            lost_locks = lost_locks + 1;
            if (log_events) $display("    cycle %0d: lock lost", cycle);
        end
        last_state  = state;
        last_gear   = gear;
        last_locked = locked;
    endtask

    // Case bookkeeping
    task automatic begin_case(input string name);
        cases = cases + 1;
        case_failures = 0;
        $display("case %0d: %s", cases, name);
    endtask

    task automatic check(input bit condition, input string what);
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

    // Stimulus helpers
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk_ref);
        #2;
    endtask

    task automatic reset_dut();
        @(negedge clk_ref);
        model_on = 1'b0;
        rst_n = 1'b0;
        en = 1'b0;
        preset_load = 1'b0;
        early = 1'b0;
        wait_cycles(3);
        @(negedge clk_ref);
        rst_n = 1'b1;
        wait_cycles(3);
    endtask

    task automatic clear_events();
        for (int i = 0; i < 4; i++) gear_entry[i] = -1;
        track_entry = -1;
        lock_entry = -1;
        lost_locks = 0;
        shift_phase = -1;
        shortest_gear = 1000;
    endtask

    // Start after the model's own update at this falling edge
    task automatic start_model(input real target, input real phase);
        #1;
        target_code = target;
        phase_ps = phase;
        phase_min = phase;
        phase_max = phase;
        code_held = fine + prop_weight() * prop_up;
        early = (phase < 0.0);
        model_on = 1'b1;
    endtask

    // Measure the phase span and the mean code over a window
    task automatic measure_window(input int count, output real span_ps, output real code_error);
        @(negedge clk_ref);
        #1;
        phase_min = phase_ps;
        phase_max = phase_ps;
        code_sum = 0.0;
        code_count = 0;
        wait_cycles(count);
        span_ps = phase_max - phase_min;
        code_error = code_sum / code_count - target_code;
    endtask

    task automatic apply_preset(input logic [5:0] band_code, input logic [7:0] fine_code,
                                input real integral_lsb, input logic [2:0] gear_code);
        @(negedge clk_ref);
        clear_events();
        preset_band = band_code;
        preset_fine = fine_code;
        preset_integral = 18'($rtoi(integral_lsb * 1024.0));
        preset_gear = gear_code;
        preset_load = 1'b1;
        @(negedge clk_ref);
        preset_load = 1'b0;
    endtask

    // Wait for locked, counting cycles from a given start
    task automatic wait_lock(input int start, input int limit, output int cycles_to_lock);
        int count;
        count = 0;
        while (!locked && count < limit) begin
            @(posedge clk_ref);
            count = count + 1;
        end
        #2;
        cycles_to_lock = locked ? cycle - start : -1;
    endtask

    // Icarus reads $isunknown of a concatenation as unknown, so gather the bits first
    function automatic bit outputs_known();
        logic [22:0] outputs;
        outputs = {band, fine, prop_w, prop_up, msel, s, locked, cal_fail, range_limit};
        return !$isunknown(outputs);
    endfunction

    // Reference filter for the latency case
    real reference_integral;
    real reference_dither;

    task automatic expect_decision(input logic decision, input int gear, input bit track,
                                   output int fine_expected);
        real ki;
        int  kp;
        int  coarse;
        ki = track ? 1.0 / 32.0 : 0.5 / (1 << gear);
        kp = 16 >> gear;
        reference_integral = reference_integral + (decision ? -ki : ki);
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
            fine_expected = decision ? coarse - kp : coarse + kp;
        if (fine_expected < 0) fine_expected = 0;
        if (fine_expected > 255) fine_expected = 255;
    endtask

    // Drive early from a pseudo-random pattern and compare each edge
    task automatic check_latency(input int gear, input bit track, input int count, inout logic [15:0] lfsr);
        int  fine_expected;
        int  mismatches_fine;
        int  mismatches_prop;
        logic decision;
        string label;
        mismatches_fine = 0;
        mismatches_prop = 0;
        // The caller returns at a falling edge, so the first decision is set at once
        for (int i = 0; i < count; i++) begin
            if (i > 0) @(negedge clk_ref);
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            decision = lfsr[0];
            early = decision;
            @(posedge clk_ref);
            #1;
            expect_decision(decision, gear, track, fine_expected);
            if (fine != 8'(fine_expected)) mismatches_fine = mismatches_fine + 1;
            if (prop_up != !decision) mismatches_prop = mismatches_prop + 1;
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

    // Cases
    initial begin
        int cycles_to_lock;
        real span;
        real code_error;
        real worst_span;
        int worst;
        int over_budget;
        int covered;
        int start;
        int runs;
        logic [15:0] lfsr;

        // Reset values
        begin_case("reset values");
        rst_n = 1'b0;
        wait_cycles(2);
        check(outputs_known(), "outputs known while reset is asserted");
        check(band == 6'd32 && fine == 8'd128 && prop_up == 1'b0 && locked == 1'b0,
              "band 32, fine 128, prop_up 0, locked 0 in reset");
        check(prop_w == 2'b10, "prop_w resets to 2'b10");
        check(cal_fail == 1'b0 && range_limit == 1'b0, "cal_fail and range_limit low");
        reset_dut();
        check(outputs_known(), "outputs known after reset is released");
        check(dut.u_sequencer.state == STATE_RESET, "sequencer holds RESET while en is low");
        end_case();

        // Divide ratio mapping
        begin_case("divide ratio mapping");
        for (int n = 12; n <= 20; n++) begin
            int expected;
            @(negedge clk_ref);
            ndiv = 5'(n);
            wait_cycles(2);
            expected = (n < 13) ? 13 : (n > 19) ? 19 : n;
            $display("    ndiv %0d: msel %0d, s %0d, N %0d", n, msel, s, 4 * (3 + msel) + s);
            check(4 * (3 + msel) + s == expected, $sformatf("N = 4M + S for ndiv %0d", n));
        end
        @(negedge clk_ref);
        ndiv = 5'd19;
        end_case();

        // Start-up wait
        begin_case("bias wait before acquisition");
        reset_dut();
        clear_events();
        log_events = 1'b1;
        start_model(133.3, -2000.0);
        @(negedge clk_ref);
        en = 1'b1;
        start = cycle;
        while (dut.u_sequencer.state != STATE_ACQUIRE && cycle - start < 100) begin
            @(posedge clk_ref);
            #1;
            if (dut.u_sequencer.state == STATE_BIAS_WAIT)
                check(fine == 8'd128 && band == 6'd32 && prop_up == 1'b0,
                      "fine 128, band 32 and prop_up 0 during BIAS_WAIT");
        end
        $display("    ACQUIRE entered %0d cycles after en", cycle - start);
        check(cycle - start == 1 + 32, "RESET for one cycle, then 32 cycles of BIAS_WAIT");
        check(dut.u_sequencer.gear == 2'd0, "acquisition starts in gear Kp = 16");
        wait_cycles(1);
        check(fine == 8'd144 || fine == 8'd111, "first step is 128.5 + 16 or 127.5 - 16");
        end_case();

        // Acquisition through every gear
        begin_case("acquisition gears from the start codes");
        wait_lock(start, 2000, cycles_to_lock);
        $display("    locked %0d cycles after en, shortest gear %0d cycles", cycles_to_lock, shortest_gear);
        check(cycles_to_lock > 0, "locked is asserted");
        check(gear_entry[0] >= 0 && gear_entry[1] > gear_entry[0] && gear_entry[2] > gear_entry[1]
              && gear_entry[3] > gear_entry[2] && track_entry > gear_entry[3],
              "gears Kp = 16, 8, 4, 2 in order, then tracking");
        check(shortest_gear >= 16, "every gear lasts at least 16 cycles");
        measure_window(256, span, code_error);
        $display("    limit cycle %.2f ps peak to peak over 256 cycles, mean code %+.4f LSB from the target",
                 span, code_error);
        check(lost_locks == 0 && locked, "lock held for 256 cycles");
        check(span <= LIMIT_CYCLE_SPEC, "limit cycle within 25 ps peak to peak");
        check(code_error > -0.02 && code_error < 0.02, "mean code within 0.02 LSB of the target");
        log_events = 1'b0;
        end_case();

        // Latency from early to fine and prop_up
        begin_case("one cycle from early to fine and prop_up");
        model_on = 1'b0;
        lfsr = 16'hACE1;
        for (int gear = 0; gear < 4; gear++) begin
            apply_preset(6'd20, 8'd90, 90.5, 3'(gear));
            // Stay inside the 16-cycle dwell so that the gear holds
            reference_integral = 90.5;
            check_latency(gear, 1'b0, 12, lfsr);
        end
        apply_preset(6'd20, 8'd90, 90.5, 3'd4);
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
            for (int step = 0; step < 12; step++) begin
                real integral_start;
                real phase_start;
                integral_start = 120.4 + (offset ? 0.1875 : -0.1875);
                // Spread the start phases over the limit cycle, whose width scales with the proportional step
                phase_start = (-15.0 + 2.5 * step) * prop_weight();
                apply_preset(6'd32, 8'($rtoi(integral_start)), integral_start, 3'd3);
                start = cycle;
                start_model(120.4, phase_start);
                wait_lock(start, SPEC_RELOCK, cycles_to_lock);
                if (cycles_to_lock < 0) cycles_to_lock = SPEC_RELOCK + 1;
                wait_cycles(256);
                runs = runs + 1;
                if (shift_phase >= 0) covered = covered | (1 << shift_phase);
                if (cycles_to_lock > worst) worst = cycles_to_lock;
                $display("    integral %+.4f LSB, phase %+6.1f ps: shift at limit-cycle phase %0d, locked after %0d cycles, lock lost %0d times",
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
                real target;
                target = 60.0 + 17.125 * step;
                apply_preset(6'd32, 8'($rtoi(target)), target, 3'd3);
                start = cycle;
                start_model(target, sign ? 300.0 : -300.0);
                wait_lock(start, SPEC_RELOCK, cycles_to_lock);
                if (cycles_to_lock < 0) cycles_to_lock = SPEC_RELOCK + 1;
                if (cycles_to_lock > worst) worst = cycles_to_lock;
                if (cycles_to_lock > BUDGET_RELOCK) over_budget = over_budget + 1;
                $display("    target %.3f, phase %+.0f ps: locked after %0d cycles", target,
                         sign ? 300.0 : -300.0, cycles_to_lock);
                check(cycles_to_lock <= SPEC_RELOCK, "locked within 625 cycles (10 us)");
            end
        end
        $display("    slowest relock %0d cycles, %0d of 16 runs over the 320-cycle budget", worst, over_budget);
        end_case();

        // Preset straight into tracking
        begin_case("preset into tracking");
        apply_preset(6'd12, 8'd77, 77.5, 3'd4);
        check(dut.u_sequencer.state == STATE_TRACK, "preset gear 4 starts in TRACK");
        check(band == 6'd12 && fine == 8'd77, "preset band and fine loaded");
        start = cycle;
        start_model(77.45, 5.0);
        wait_lock(start, SPEC_RELOCK, cycles_to_lock);
        $display("    locked after %0d cycles", cycles_to_lock);
        check(cycles_to_lock >= 32 && cycles_to_lock <= 64, "locked after the 32-decision window");
        end_case();

        // Loss of lock
        begin_case("loss of lock and recovery");
        log_events = 1'b1;
        wait_cycles(64);
        check(locked, "locked before the step");
        @(negedge clk_ref);
        target_code = target_code + 4.0;
        start = cycle;
        while (locked && cycle - start < 100) wait_cycles(1);
        $display("    lock dropped %0d cycles after a 4 LSB step", cycle - start);
        check(!locked && cycle - start >= 16, "locked drops after 16 equal decisions");
        check(dut.u_sequencer.state == STATE_ACQUIRE && dut.u_sequencer.gear == 2'd3,
              "loop returns to ACQUIRE in gear Kp = 2");
        wait_lock(start, SPEC_RELOCK, cycles_to_lock);
        $display("    locked again %0d cycles after the step", cycles_to_lock);
        check(cycles_to_lock > 0, "lock regained");
        log_events = 1'b0;
        end_case();

        // Disable and ignored presets
        begin_case("disable returns to RESET");
        @(negedge clk_ref);
        en = 1'b0;
        wait_cycles(1);
        check(dut.u_sequencer.state == STATE_RESET, "en low returns to RESET");
        check(band == 6'd32 && fine == 8'd128 && prop_up == 1'b0 && locked == 1'b0,
              "safe outputs in RESET");
        apply_preset(6'd5, 8'd5, 5.0, 3'd2);
        wait_cycles(2);
        check(dut.u_sequencer.state == STATE_RESET && fine == 8'd128 && band == 6'd32,
              "preset ignored while en is low");
        @(negedge clk_ref);
        en = 1'b1;
        apply_preset(6'd5, 8'd50, 50.0, 3'd1);
        check(dut.u_sequencer.state == STATE_ACQUIRE && dut.u_sequencer.gear == 2'd1,
              "preset with en high skips BIAS_WAIT into gear Kp = 8");
        end_case();

        // Limit cycle across the target fraction
        begin_case("tracking limit cycle across the target fraction");
        worst_span = 0.0;
        for (int step = 0; step < 8; step++) begin
            real target;
            target = 100.0 + step / 8.0;
            apply_preset(6'd32, 8'($rtoi(target)), target, 3'd4);
            start = cycle;
            start_model(target, 0.0);
            wait_cycles(512);
            measure_window(256, span, code_error);
            if (span > worst_span) worst_span = span;
            $display("    target %.3f: limit cycle %.2f ps peak to peak, mean code %+.4f LSB, lock lost %0d times",
                     target, span, code_error, lost_locks);
            check(locked && lost_locks == 0, "locked and held");
            check(span <= LIMIT_CYCLE_SPEC, "limit cycle within 25 ps peak to peak");
        end
        $display("    widest limit cycle %.2f ps peak to peak, budget %.0f ps", worst_span, LIMIT_CYCLE_BUDGET);
        end_case();

        // Targets beyond the fine range
        begin_case("targets out of reach of the fine range");
        // Stop the phase from wrapping, so that every decision points one way
        wrap_phase = 1'b0;
        apply_preset(6'd32, 8'd250, 250.0, 3'd0);
        start_model(262.0, 0.0);
        wait_cycles(200);
        $display("    above: fine %0d, integral %.4f LSB, locked %0d", fine,
                 dut.u_pi_filter.integral / 1024.0, locked);
        check(fine == 8'd255 && dut.u_pi_filter.integral == 18'h3FFFF,
              "fine and integral saturate at the top without wrapping");
        check(!locked, "locked stays low above the range");
        apply_preset(6'd32, 8'd5, 5.0, 3'd0);
        start_model(-6.0, 0.0);
        wait_cycles(200);
        $display("    below: fine %0d, integral %.4f LSB, locked %0d", fine,
                 dut.u_pi_filter.integral / 1024.0, locked);
        check(fine == 8'd0 && dut.u_pi_filter.integral == 18'd0,
              "fine and integral saturate at the bottom without wrapping");
        check(!locked, "locked stays low below the range");
        check(cal_fail == 1'b0 && range_limit == 1'b0, "search flags stay low (searches not built)");
        wrap_phase = 1'b1;
        end_case();

        // Summary
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("%0d passed, %0d failed", cases_passed, cases - cases_passed);
        if (failures != 0)
            $fatal(1, "logic bench failed");
        $finish;
    end

endmodule
