`timescale 1ns/1fs

module cal_ctrl_tb;

    localparam real REF_PERIOD = 62.5;
    localparam real COUNT_MHZ = 4.0;

    // settling wait before a window: tune_dac and the varactor well settle
    // within 345 ns at worst (dac bench), so eight REFCLK cycles leave margin
    localparam int SETTLE_CYCLES = 8;

    // the targets and the band unit are the controller's own constants; the
    // target follows the gain code under test
    real DESIGN_UNIT;
    initial DESIGN_UNIT = dut.BAND_UNIT_PERMILLE / 1000.0;
    localparam real EPS = 1.0e-3;

    logic       REFCLK = 1'b0;
    logic       RST_N = 1'b0;
    logic [3:0] Q;
    logic [2:0] GAIN = 3'd7;
    logic [3:0] BAND;
    logic [4:0] CODE;
    logic       CAL_RUN;
    logic       DIV_RST;
    logic       TX_EN;
    logic       CAL_DONE;

    cal_ctrl dut (
        .REFCLK(REFCLK), .RST_N(RST_N), .Q(Q), .GAIN(GAIN), .BAND(BAND), .CODE(CODE),
        .CAL_RUN(CAL_RUN), .DIV_RST(DIV_RST), .TX_EN(TX_EN), .CAL_DONE(CAL_DONE)
    );

    osc_model model (
        .CAL_RUN(CAL_RUN), .DIV_RST(DIV_RST), .BAND(BAND), .CODE(CODE), .Q(Q)
    );

    always #(REF_PERIOD / 2) REFCLK = ~REFCLK;

    int  failures = 0;
    int  unknown_outputs = 0;
    int  windows = 0;
    int  tx_rises = 0;
    int  cases = 0;
    int  clamp_low_cases = 0;
    int  clamp_high_cases = 0;
    real worst_error_pct = 0.0;
    real worst_excess = 0.0;
    real t_clock = 0.0;
    real t_run_rise = -1.0e9;
    real t_run_fall = -1.0e9;
    real t_div_rise = -1.0e9;
    real t_div_fall = -1.0e9;
    real t_setting = -1.0e9;
    real t_done = -1.0e9;
    real f0_list[5] = '{450.0, 520.0, 1150.0, 1250.0, 1400.0};

    function automatic int target2();
        return int'(dut.TARGETS2[GAIN * 10 +: 10]);
    endfunction

    function automatic real target_mhz();
        return COUNT_MHZ * target2() / 2.0;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0.3f ns: %s (f0 %0.2f MHz, unit %0.4f, band %0d, code %0d)",
                     $realtime, what, model.f0_mhz, model.band_unit, BAND, CODE);
    endtask

    // timing monitors
    always @(posedge REFCLK) t_clock = $realtime;

    always @(posedge DIV_RST) t_div_rise = $realtime;

    always @(negedge DIV_RST) begin
        t_div_fall = $realtime;
        if (RST_N && $realtime - t_div_rise < SETTLE_CYCLES * REF_PERIOD - EPS)
            fail($sformatf("settling wait of %0.3f ns", $realtime - t_div_rise));
    end

    always @(posedge CAL_RUN) begin
        t_run_rise = $realtime;
        windows++;
        if (TX_EN || CAL_DONE)
            fail("window after TX_EN");
        if ($realtime - t_setting < SETTLE_CYCLES * REF_PERIOD - EPS)
            fail($sformatf("band or code changed less than %0d cycles before the window", SETTLE_CYCLES));
        if ($realtime - t_clock > EPS)
            fail("CAL_RUN rose off a REFCLK edge");
        #1;
        if (DIV_RST !== 1'b0 || t_div_fall != t_run_rise)
            fail("DIV_RST did not fall at the edge that raised CAL_RUN");
    end

    always @(negedge CAL_RUN) begin
        t_run_fall = $realtime;
        if (RST_N && (($realtime - t_run_rise) - 4 * REF_PERIOD > EPS ||
                      ($realtime - t_run_rise) - 4 * REF_PERIOD < -EPS))
            fail($sformatf("CAL_RUN width %0.3f ns", $realtime - t_run_rise));
    end

    always @(BAND or CODE) begin
        t_setting = $realtime;
        #1;
        if (DIV_RST !== 1'b1)
            fail("band or code changed while the divider ran");
    end

    always @(posedge TX_EN) begin
        tx_rises++;
        t_done = $realtime;
        if (CAL_RUN !== 1'b0 || $realtime - t_run_fall < REF_PERIOD - EPS)
            fail("TX_EN rose before the last window was over");
    end

    always @(negedge TX_EN)
        if (RST_N)
            fail("TX_EN fell without reset");

    always @(TX_EN or CAL_DONE) begin
        #1;
        if (TX_EN !== CAL_DONE)
            fail("TX_EN and CAL_DONE differ");
    end

    // expected results from the model
    function automatic int nearest_band();
        real best;
        real d;
        nearest_band = 0;
        best = 1.0e9;
        for (int b = 0; b < 16; b++) begin
            d = $ln(model.freq_mhz(b, 16) / target_mhz());
            if (d < 0) d = -d;
            if (d < best) begin
                best = d;
                nearest_band = b;
            end
        end
    endfunction

    function automatic real band_distance(input int b);
        real d;
        d = $ln(model.freq_mhz(b, 16) / target_mhz());
        return d < 0 ? -d : d;
    endfunction

    function automatic real code_distance(input int b, input int c);
        real d;
        d = model.freq_mhz(b, c) - target_mhz();
        return d < 0 ? -d : d;
    endfunction

    function automatic int nearest_code(input int b);
        real best;
        nearest_code = 0;
        best = 1.0e9;
        for (int c = 0; c < 32; c++)
            if (code_distance(b, c) < best) begin
                best = code_distance(b, c);
                nearest_code = c;
            end
    endfunction

    task automatic check_result();
        int  b;
        int  c;
        int  b_best;
        int  c_best;
        real band_tolerance;
        real error_pct;
        b = BAND;
        c = CODE;

        // The band splits follow the design's band unit whatever the model's, and
        // a split off the true midpoint moves the distance difference by twice its
        // offset, so the neighbour is accepted within that plus two counts.
        b_best = nearest_band();
        band_tolerance = $ln((1.0 + (b_best + 1) * model.band_unit) / (1.0 + b_best * model.band_unit)) -
                         $ln((1.0 + (b_best + 1) * DESIGN_UNIT) / (1.0 + b_best * DESIGN_UNIT));
        if (band_tolerance < 0)
            band_tolerance = -band_tolerance;
        band_tolerance += 2.0 * $ln(1.0 + 2.0 / target2());
        if (b != b_best && !((b - b_best == 1 || b_best - b == 1) &&
                             band_distance(b) - band_distance(b_best) <= band_tolerance))
            fail($sformatf("band %0d, nearest is %0d", b, b_best));

        c_best = nearest_code(b);
        if ((code_distance(b, c) - code_distance(b, c_best)) / COUNT_MHZ > worst_excess)
            worst_excess = (code_distance(b, c) - code_distance(b, c_best)) / COUNT_MHZ;
        // A fine step is smaller than one count, so the search may end some codes
        // away from the nearest, but never more than one count further from the target.
        if (code_distance(b, c) - code_distance(b, c_best) > COUNT_MHZ)
            fail($sformatf("code %0d, nearest is %0d", c, c_best));

        // clamps
        // clamps, to the end code or a code that counts the same within one count
        if (model.freq_mhz(b, 31) < target_mhz()) begin
            clamp_high_cases++;
            if (code_distance(b, c) - code_distance(b, 31) > COUNT_MHZ)
                fail("no clamp at code 31");
        end else if (model.freq_mhz(b, 0) > target_mhz()) begin
            clamp_low_cases++;
            if (code_distance(b, c) - code_distance(b, 0) > COUNT_MHZ)
                fail("no clamp at code 0");
        end else begin
            error_pct = 100.0 * code_distance(b, c) / target_mhz();
            if (error_pct > worst_error_pct)
                worst_error_pct = error_pct;
        end

        if (!(windows == 10 || (windows == 9 && c == 31)))
            fail($sformatf("%0d windows", windows));
        if (tx_rises != 1)
            fail($sformatf("TX_EN rose %0d times", tx_rises));
    endtask

    task automatic release_reset(input real offset);
        @(posedge REFCLK);
        #(offset);
        windows = 0;
        tx_rises = 0;
        RST_N = 1'b1;
    endtask

    task automatic finish_calibration();
        int n;
        n = 0;
        while (TX_EN !== 1'b1 && n < 1000) begin
            @(posedge REFCLK);
            n++;
        end
        if (TX_EN !== 1'b1) begin
            fail("calibration did not finish");
        end else begin
            repeat (40) @(posedge REFCLK);
            if (t_setting > t_done)
                fail("band or code moved after TX_EN");
            check_result();
        end
        cases++;
    endtask

    // The start delay sets where the first counted edge falls, so it is
    // spread over 2 ns from case to case to avoid tuning the search to one phase.
    task automatic run_case(input real f0, input real unit);
        RST_N = 1'b0;
        model.f0_mhz = f0;
        model.band_unit = unit;
        model.start_delay = 0.5 + 2.0 * ((cases * 0.618034) - $floor(cases * 0.618034));
        repeat (3) @(posedge REFCLK);
        release_reset(7.0);
        finish_calibration();
    endtask

    // reset test
    function automatic int unknown_bits();
        logic [10:0] outputs;
        outputs = {BAND, CODE, CAL_RUN, DIV_RST, TX_EN, CAL_DONE};
        unknown_bits = 0;
        for (int i = 0; i < 11; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown_bits++;
    endfunction

    task automatic check_reset_values();
        if (CAL_RUN !== 1'b0 || DIV_RST !== 1'b1 || TX_EN !== 1'b0 || CAL_DONE !== 1'b0)
            fail("outputs not at their reset values");
    endtask

    task automatic restart();
        RST_N = 1'b0;
        repeat (2) @(posedge REFCLK);
        release_reset(5.0);
    endtask

    task automatic reset_at(input string where);
        RST_N = 1'b0;
        #(REF_PERIOD);
        unknown_outputs += unknown_bits();
        check_reset_values();
        repeat (2) @(posedge REFCLK);
        release_reset(11.0);
        #(REF_PERIOD);
        unknown_outputs += unknown_bits();
        check_reset_values();
        finish_calibration();
        $display("reset %s: %0d unknown output bits so far", where, unknown_outputs);
    endtask

    initial begin
        // reset held from time zero
        model.f0_mhz = 1.38 * target_mhz();
        model.band_unit = DESIGN_UNIT;
        #(REF_PERIOD);
        unknown_outputs += unknown_bits();
        check_reset_values();
        release_reset(3.0);
        #(REF_PERIOD);
        unknown_outputs += unknown_bits();
        check_reset_values();
        finish_calibration();
        $display("reset at time zero: %0d unknown output bits so far", unknown_outputs);

        // reset in each phase
        model.f0_mhz = 1.23 * target_mhz();
        model.band_unit = 0.93 * DESIGN_UNIT;
        restart();
        wait (windows == 3 && CAL_RUN === 1'b1);
        #(2 * REF_PERIOD + 13.0);
        reset_at("mid-window");

        restart();
        wait (windows == 2 && CAL_RUN === 1'b0);
        @(posedge DIV_RST);
        #(5 * REF_PERIOD + 29.0);
        reset_at("mid-wait");

        restart();
        wait (windows == 5 && CAL_RUN === 1'b1);
        @(negedge CAL_RUN);
        #(REF_PERIOD + 17.0);
        reset_at("before the read");

        wait (TX_EN === 1'b1);
        #(10 * REF_PERIOD + 3.0);
        reset_at("after done");

        // sweep of the untrimmed band-0 frequency and the band unit
        for (int r = 0; r < 5; r++)
            for (int i = 0; i < 100; i++)
                run_case(target_mhz() * (0.95 + 0.41 * i / 99.0), DESIGN_UNIT * (0.84 + 0.08 * r));

        // the other gain codes, each against its own target
        for (int g = 0; g < 7; g++) begin
            GAIN = 3'(g);
            for (int i = 0; i < 20; i++)
                run_case(target_mhz() * (0.95 + 0.41 * i / 19.0), DESIGN_UNIT * (0.84 + 0.08 * (i % 5)));
        end
        GAIN = 3'd7;

        // out of reach at both ends
        foreach (f0_list[i])
            for (int r = 0; r < 5; r++)
                run_case(f0_list[i], DESIGN_UNIT * (0.84 + 0.08 * r));

        if (clamp_low_cases == 0) fail("no case reached the clamp at code 0");
        if (clamp_high_cases == 0) fail("no case reached the clamp at code 31");

        $display("%0d calibrations, %0d clamped at 0, %0d clamped at 31, worst in-reach error %0.3f %%",
                 cases, clamp_low_cases, clamp_high_cases, worst_error_pct);
        $display("worst distance past the nearest code %0.2f counts", worst_excess);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(50.0e6);
        $display("FAIL: bench timed out");
        $fatal(1);
    end

endmodule
