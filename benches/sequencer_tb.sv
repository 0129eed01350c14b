// ============================================================================
// sequencer_tb.sv   self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD       = 1000.0;
    localparam int      TICKS        = 150;
    localparam int      WAKE_TICKS   = 10;
    localparam int      RANDOM_TICKS = 200000;
    localparam int      REPORT_LIMIT = 20;

    typedef struct packed {
        logic pd, azi, azs, rst, pre, s0, s1, hold, valid;
    } phases_t;

    typedef enum int { MODEL_OFF, MODEL_WAKE, MODEL_CONVERT } mode_t;

    logic    clk   = 1'b0;
    logic    rst_n = 1'b0;
    logic    en    = 1'b0;
    logic    pd, azi, azs, rst, pre, s0, s1, hold, valid;
    phases_t actual;

    int failures = 0;
    int checks   = 0;

    sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .pd    (pd),
        .azi   (azi),
        .azs   (azs),
        .rst   (rst),
        .pre   (pre),
        .s0    (s0),
        .s1    (s1),
        .hold  (hold),
        .valid (valid)
    );

    assign actual = {pd, azi, azs, rst, pre, s0, s1, hold, valid};

    // Rising edges fall on whole microseconds.
    always begin
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    mode_t mode      = MODEL_OFF;
    int    tick      = 0;
    bit    converted = 1'b0;

    // Phase table of one cycle, by tick
    function automatic phases_t cycle_phases(int at);
        phases_t p = '0;
        if (at <= 29) begin
            p.azi = 1; p.azs = 1; p.hold = 1;
        end else if (at == 30) begin
            p.azi = 1; p.hold = 1;
        end else if (at <= 37) begin
            p.rst = 1; p.hold = 1;
        end else if (at == 38) begin
            p.rst = 1; p.pre = 1;
        end else if (at <= 40) begin
            p.rst = 1; p.s0 = 1; p.s1 = 1;
        end else if (at <= 42) begin
            p.s0 = 1; p.s1 = 1;
        end else if (at <= 142) begin
            p.s1 = 1;
        end else if (at == 143) begin
        end else begin
            p.rst = 1; p.hold = 1;
        end
        return p;
    endfunction

    function automatic phases_t expected();
        phases_t p = '0;
        case (mode)
            MODEL_OFF: begin
                p.pd = 1; p.azi = 1;
            end
            MODEL_WAKE: begin
                p.azi = 1; p.azs = 1;
            end
            MODEL_CONVERT: begin
                p = cycle_phases(tick);
                p.valid = (tick == TICKS - 1) || (tick <= 37 && converted);
            end
        endcase
        return p;
    endfunction

    always @(negedge rst_n) begin
        mode      = MODEL_OFF;
        tick      = 0;
        converted = 0;
    end

    // en is read at the edge, exactly as the registers see it.
    always @(posedge clk) begin
        if (rst_n) begin
            case (mode)
                MODEL_OFF:
                    if (en) begin
                        mode = MODEL_WAKE;
                        tick = 0;
                    end
                MODEL_WAKE:
                    if (!en)
                        mode = MODEL_OFF;
                    else if (tick == WAKE_TICKS - 1) begin
                        mode = MODEL_CONVERT;
                        tick = 0;
                    end else
                        tick++;
                MODEL_CONVERT:
                    if (tick == TICKS - 1) begin
                        converted = 1;
                        tick      = 0;
                        if (!en) begin
                            mode      = MODEL_OFF;
                            converted = 0;
                        end
                    end else
                        tick++;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic string describe(phases_t p);
        string text = "";
        if (p.pd)    text = {text, " pd"};
        if (p.azi)   text = {text, " azi"};
        if (p.azs)   text = {text, " azs"};
        if (p.rst)   text = {text, " rst"};
        if (p.pre)   text = {text, " pre"};
        if (p.s0)    text = {text, " s0"};
        if (p.s1)    text = {text, " s1"};
        if (p.hold)  text = {text, " hold"};
        if (p.valid) text = {text, " valid"};
        if (^p === 1'bx) text = {text, " (unknown)"};
        if (text.len() == 0)
            text = " none";
        return text;
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0d ns: %s", $time, what);
    endtask

    task automatic compare(string where);
        phases_t want = expected();
        checks++;
        if (actual !== want)
            fail($sformatf("%s, mode %0d tick %0d: expected%s, got%s",
                           where, mode, tick, describe(want), describe(actual)));
    endtask

    // Compare every tick just after its edge and again late in the tick.
    always @(posedge clk) begin
        #10 compare("after edge");
        #(PERIOD - 20) compare("before edge");
    end

    // rst_n must act without a clock edge.
    always @(negedge rst_n) begin
        #5 compare("after rst_n fell");
    end

    // Registered outputs may move only on a clock edge or on rst_n falling.
    realtime last_rise    = -1.0;
    realtime last_rst_low = -1.0;
    always @(posedge clk)   last_rise    = $realtime;
    always @(negedge rst_n) last_rst_low = $realtime;
    always @(actual) begin
        if ($realtime > 0 && $realtime != last_rise && $realtime != last_rst_low)
            fail($sformatf("outputs moved between edges to%s", describe(actual)));
    end

    // Integration window from s0 falling to s1 falling
    realtime s0_fell = -1.0;
    always @(negedge s0) s0_fell = $realtime;
    always @(negedge s1) begin
        if (rst_n && s0_fell >= 0 && $realtime - s0_fell != 100 * PERIOD)
            fail($sformatf("s1 fell %0.1f ns after s0, not 100 periods",
                           $realtime - s0_fell));
        s0_fell = -1.0;
    end
    always @(negedge rst_n) s0_fell = -1.0;

    // Ticks of the conversion reached, each with valid low and high
    bit seen_low  [TICKS];
    bit seen_high [TICKS];
    always @(posedge clk) begin
        #1;
        if (mode == MODEL_CONVERT) begin
            if (actual.valid) seen_high[tick] = 1;
            else              seen_low[tick]  = 1;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    // Inputs move a quarter period after a rising edge, away from the edges.
    task automatic to_ticks(int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic wait_for(mode_t want_mode, int want_tick);
        int guard = 0;
        while (!(mode == want_mode && tick == want_tick) && guard < 4 * TICKS) begin
            @(posedge clk);
            #1 guard++;
        end
        if (guard == 4 * TICKS)
            fail($sformatf("mode %0d tick %0d never reached", want_mode, want_tick));
        #(PERIOD / 4 - 1);
    endtask

    task automatic expect_outputs(string what, phases_t want);
        if (actual !== want)
            fail($sformatf("%s: expected%s, got%s", what, describe(want), describe(actual)));
    endtask

    function automatic phases_t power_down();
        phases_t p = '0;
        p.pd = 1; p.azi = 1;
        return p;
    endfunction

    // Ticks from now until pd rises, counted by the outputs alone
    task automatic expect_power_down_after(string what, int want);
        int count = 0;
        while (!actual.pd && count <= TICKS + 2) begin
            @(posedge clk);
            #1 count++;
        end
        if (count != want)
            fail($sformatf("%s: pd rose after %0d ticks, expected %0d", what, count, want));
        #(PERIOD / 4 - 1);
    endtask

    // ------------------------------------------------------------------------
    // Directed sequences
    // ------------------------------------------------------------------------

    task automatic directed();
        int count;

        // power-down held by en low
        to_ticks(3);
        rst_n = 1;
        to_ticks(5);
        expect_outputs("power-down with en low", power_down());

        // wake-up: exactly 10 ticks of azi and azs before tick 0
        en = 1;
        @(posedge clk);
        #1;
        count = 0;
        while (actual.azs && !actual.hold && count <= TICKS) begin
            @(posedge clk);
            #1 count++;
        end
        if (count != WAKE_TICKS)
            fail($sformatf("wake-up lasted %0d ticks", count));
        if (!(actual.azi && actual.azs && actual.hold && !actual.valid))
            fail($sformatf("tick 0 after wake-up reads%s", describe(actual)));

        // three whole cycles, every tick compared by the checker
        to_ticks(3 * TICKS);

        // en falling mid-integration finishes the cycle
        wait_for(MODEL_CONVERT, 80);
        en = 0;
        expect_power_down_after("en fell at tick 80", TICKS - 80);
        expect_outputs("power-down after the last cycle", power_down());

        // valid only after a whole conversion since wake-up
        en = 1;
        wait_for(MODEL_CONVERT, 37);
        if (actual.valid)
            fail("valid high in the first cycle after wake-up");

        // en falling and rising within one cycle changes nothing
        wait_for(MODEL_CONVERT, 100);
        en = 0;
        to_ticks(20);
        en = 1;
        wait_for(MODEL_CONVERT, 37);
        if (actual.pd || !actual.valid)
            fail($sformatf("tick 37 after en fell and rose reads%s", describe(actual)));

        // rst_n mid-integration: power-down at once, valid cleared
        wait_for(MODEL_CONVERT, 90);
        #(PERIOD / 3) rst_n = 0;
        #2 expect_outputs("rst_n fell mid-integration", power_down());
        to_ticks(4);
        expect_outputs("rst_n held low with en high", power_down());
        rst_n = 1;
        wait_for(MODEL_CONVERT, 0);
        if (actual.valid)
            fail("valid high at tick 0 after a reset");
        wait_for(MODEL_CONVERT, TICKS - 1);
        if (!actual.valid)
            fail("valid low at tick 149 of the first whole conversion");

        // rst_n at tick 149 and during valid
        wait_for(MODEL_CONVERT, 10);
        rst_n = 0;
        to_ticks(1);
        rst_n = 1;
        wait_for(MODEL_CONVERT, TICKS - 1);
        rst_n = 0;
        to_ticks(2);
        rst_n = 1;

        // en falling during wake-up returns to power-down
        wait_for(MODEL_WAKE, 5);
        en = 0;
        to_ticks(1);
        expect_outputs("en fell during wake-up", power_down());
        en = 1;
        wait_for(MODEL_CONVERT, 40);

        // en falling at tick 149 still ends in power-down after that tick
        wait_for(MODEL_CONVERT, TICKS - 1);
        en = 0;
        to_ticks(1);
        expect_outputs("en fell in tick 149", power_down());

        // short reset pulse inside one tick
        en = 1;
        wait_for(MODEL_CONVERT, 60);
        rst_n = 0;
        #(PERIOD / 5) rst_n = 1;
        to_ticks(2 * TICKS);
        en = 0;
        to_ticks(2 * TICKS);
    endtask

    // ------------------------------------------------------------------------
    // Random en and rst_n
    // ------------------------------------------------------------------------

    // Edges stay at least 20 ns away from a rising clock edge.
    task automatic random_run(int seed, int ticks);
        int draw;
        repeat (ticks) begin
            @(posedge clk);
            #($unsigned($random(seed)) % 900 + 50);
            draw = $unsigned($random(seed)) % 1000;
            if (draw < 4)
                en = ~en;
            else if (draw == 4) begin
                rst_n = 0;
                #($unsigned($random(seed)) % 2500 + 20);
                while ($time % 1000 < 20 || $time % 1000 > 980)
                    #30;
                rst_n = 1;
            end
        end
    endtask

    int seeds [3] = '{1, 17, 4099};
    int unseen    = 0;

    initial begin
        directed();
        foreach (seeds[i]) begin
            random_run(seeds[i], RANDOM_TICKS);
            en = 1;
            to_ticks(2 * TICKS);
        end

        foreach (seen_low[i]) begin
            if (!seen_low[i] && i != TICKS - 1) unseen++;
            if (!seen_high[i] && (i <= 37 || i == TICKS - 1)) unseen++;
        end
        if (unseen > 0)
            fail($sformatf("%0d conversion ticks never reached", unseen));

        $display("checked %0d samples", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
