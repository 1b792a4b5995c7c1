// Loop logic reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam real T_REF_NS      = 16.0;
    localparam real FB_HALF_NS    = 0.42;
    localparam int  OUTPUT_BITS   = 60;
    // Past the 131 cycles to BAND_SEARCH at the reset bias_wait
    localparam int  EN_LATE_CHECK = 136;

    // Registers sit at 0x00 to 0x14 and 0x18 is unmapped
    localparam int         ADDRESS_COUNT = 7;
    localparam logic [4:0] ADDR_PRESET   = 5'h04;

    logic        clk_ref;
    logic        rst_n;
    logic        en;
    logic        early;
    logic        fb;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [4:0]  paddr;
    logic [31:0] pwdata;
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

    int  seed = 20260;
    int  checked = 0;
    int  unknown = 0;
    int  point_checked;
    int  point_unknown;
    bit  fb_running = 0;
    bit  early_random = 0;
    bit  search_result_seen = 0;

    // Reference clock, unknown until it starts
    initial begin
        clk_ref = 1'bx;
        #20;
        forever begin
            clk_ref = 1'b1;
            #(T_REF_NS / 2.0);
            clk_ref = 1'b0;
            #(T_REF_NS / 2.0);
        end
    end

    // Feedback clock near 19 times the reference, with random edge spacing
    // so that it keeps no fixed phase to clk_ref
    initial begin
        fb = 1'bx;
        forever begin
            if (fb_running)
                fb = (fb === 1'b1) ? 1'b0 : 1'b1;
            else
                fb = 1'bx;
            #(FB_HALF_NS + 0.001 * ($unsigned($random(seed)) % 40));
        end
    end

    // Decisions change on falling edges
    always @(negedge clk_ref)
        if (early_random)
            early <= $random(seed);

    // Note a search result, which would end the checks with en high
    always @(posedge clk_ref)
        if (dut.search_done === 1'b1 || dut.search_fail === 1'b1)
            search_result_seen = 1;

    // Drive every input but the clocks unknown
    task automatic drive_unknown();
        fb_running   = 0;
        early_random = 0;
        early        = 1'bx;
        en           = 1'bx;
        psel         = 1'bx;
        penable      = 1'bx;
        pwrite       = 1'bx;
        paddr        = 'x;
        pwdata       = 'x;
    endtask

    // Idle the bus with random address and data
    task automatic drive_idle();
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = $random(seed);
        paddr   = $random(seed);
        pwdata  = $random(seed);
    endtask

    // Start fb and early, with en low and the bus idle
    task automatic drive_defined();
        fb_running   = 1;
        early_random = 1;
        early        = $random(seed);
        en           = 1'b0;
        drive_idle();
    endtask

    // Count the unknown bits of one port
    task automatic check_port(input string name, input logic [31:0] value, input int width,
                              input bit counted);
        for (int i = 0; i < width; i++) begin
            point_checked++;
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                point_unknown++;
                if (counted)
                    $display("  unknown %s[%0d] (%b) with paddr %h", name, i, value[i], paddr);
            end
        end
    endtask

    // Read every address as an APB read access between two edges, checking
    // every output bit at each
    task automatic check_point(input string name, input bit counted);
        realtime start;
        point_checked = 0;
        point_unknown = 0;
        #3;
        start = $realtime;
        for (int k = 0; k < ADDRESS_COUNT; k++) begin
            psel    = 1'b1;
            penable = 1'b1;
            pwrite  = 1'b0;
            paddr   = 5'(4 * k);
            #1;
            check_port("band", band, 6, counted);
            check_port("fine", fine, 8, counted);
            check_port("prop_w", prop_w, 4, counted);
            check_port("prop_up", prop_up, 1, counted);
            check_port("msel", msel, 1, counted);
            check_port("s", s, 2, counted);
            check_port("locked", locked, 1, counted);
            check_port("cal_fail", cal_fail, 1, counted);
            check_port("range_limit", range_limit, 1, counted);
            check_port("fast_charge", fast_charge, 1, counted);
            check_port("prdata", prdata, 32, counted);
            check_port("pready", pready, 1, counted);
            check_port("pslverr", pslverr, 1, counted);
        end
        if (point_checked != OUTPUT_BITS * ADDRESS_COUNT) begin
            $display("reset test error: %0d bits checked at %s, expected %0d", point_checked, name,
                     OUTPUT_BITS * ADDRESS_COUNT);
            $fatal(1);
        end
        if (counted) begin
            checked += point_checked;
            unknown += point_unknown;
        end
        $display("check %-28s at %8.1f ns: %0d bits, %0d unknown", name, start, point_checked,
                 point_unknown);
        drive_idle();
    endtask

    // Assert reset now, between edges, hold the inputs unknown and then
    // defined, release between edges, and check through the synchroniser's
    // latency, with en low and with en high
    task automatic reset_round(input string name);
        $display("round %s: reset asserted at %.1f ns", name, $realtime);
        rst_n = 1'b0;
        #0.5;
        drive_unknown();
        repeat (3) @(posedge clk_ref);
        #4;
        drive_defined();
        repeat (3) @(posedge clk_ref);
        check_point({name, " in reset"}, 1);

        // Release; rst_sync_n rises on the second edge
        @(posedge clk_ref);
        #3.7;
        rst_n = 1'b1;
        $display("round %s: reset released at %.1f ns", name, $realtime);
        repeat (2) @(posedge clk_ref);
        check_point({name, " synchroniser release"}, 1);
        @(posedge clk_ref);
        check_point({name, " first active edge"}, 1);
        repeat (4) @(posedge clk_ref);
        check_point({name, " en low"}, 1);

        // Raise en on a falling edge
        @(negedge clk_ref);
        en = 1'b1;
        search_result_seen = 0;
        @(posedge clk_ref);
        check_point({name, " en high 1 cycle"}, 1);
        @(posedge clk_ref);
        check_point({name, " en high 2 cycles"}, 1);
        repeat (6) @(posedge clk_ref);
        check_point({name, " en high 8 cycles"}, 1);
        repeat (EN_LATE_CHECK - 8) @(posedge clk_ref);
        check_point({name, $sformatf(" en high %0d cycles", EN_LATE_CHECK)}, 1);
        if (search_result_seen) begin
            $display("reset test error: a search result arrived before the last check of %s", name);
            $fatal(1);
        end
    endtask

    initial begin
        rst_n = 1'bx;
        drive_unknown();

        // Confirm that unknowns reach the outputs before any reset
        repeat (3) @(posedge clk_ref);
        check_point("before reset (not counted)", 0);
        if (point_unknown == 0) begin
            $display("reset test error: no output is unknown before reset, so the test cannot see one");
            $fatal(1);
        end
        drive_unknown();

        @(posedge clk_ref);
        #5.3;
        reset_round("power-up");

        // Reset again in the middle of a PRESET write, during the band search
        @(negedge clk_ref);
        psel    = 1'b1;
        pwrite  = 1'b1;
        paddr   = ADDR_PRESET;
        pwdata  = $random(seed);
        @(posedge clk_ref);
        #1;
        penable = 1'b1;
        #4.3;
        reset_round("warm");

        $display("unknown_outputs = %0d", unknown);
        $display("outputs_checked = %0d", checked);
        $display("reset test done");
        $finish(0);
    end

endmodule
