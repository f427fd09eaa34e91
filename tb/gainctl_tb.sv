// Self-checking testbench of gainctl against a cycle model of its own.

`timescale 1ps / 1ps

module gainctl_tb #(
    parameter int SETTLE_CYCLES = 64,
    parameter int WAKE_CYCLES = 1000,
    parameter int RANDOM_CYCLES = 20000,
    parameter int SEED = 1
);

    localparam int PERIOD = 20000;                // 50 MHz
    localparam int PROBE = 3;                     // check delay after each clock edge
    localparam int PHASES = 6;
    localparam int READY_WAIT = 2 * SETTLE_CYCLES + WAKE_CYCLES + 40;

    logic       clk = 1'b0;
    logic       clock_run = 1'b0;
    logic       rst_n;
    logic       en;
    logic [1:0] gain;
    logic [3:0] sel;
    logic       ready;
    logic       pd;

    int failures = 0;
    int checks = 0;
    int cycles = 0;
    int seed = SEED;
    int random_end;

    gainctl #(.SETTLE_CYCLES(SETTLE_CYCLES), .WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .gain  (gain),
        .sel   (sel),
        .ready (ready),
        .pd    (pd)
    );

    // CLOCK
    // Edges stay on the 50 MHz grid, so a stopped clock keeps its level and resumes in phase.
    initial forever begin
        #(PERIOD / 2);
        if (clock_run) clk = ~clk;
    end

    always @(posedge clk) cycles++;

    // REFERENCE MODEL
    int         model_release;                    // live edges since rst_n, up to 2
    logic [1:0] model_pins [1:3];                 // pins one, two and three edges back
    logic [1:0] model_code;
    int         model_step;                       // 0 steady, 1 both taps closed, 2 old tap just opened
    int         model_quiet;                      // edges since the last tap opened or reset let go
    logic [3:0] model_sel;
    logic       model_ready;                      // before the gate by the synchronised en
    int         model_enabled = 0;                // edges with en high since it was last low, up to 2
    logic       model_slept;                      // en low since rst_n last fell
    logic       model_hold = 1'b0;                // pd on en alone, from reset to the first synchronised en
    logic       model_first;                      // no live edge yet since reset
    int         model_woke;                       // edges since the wake count began, up to WAKE_CYCLES

    function automatic logic [3:0] tap(input logic [1:0] code);
        return 4'b0001 << code;
    endfunction

    function automatic logic model_pd();
        return !en || (model_enabled < 2 && !model_hold);
    endfunction

    function automatic logic model_ready_out();
        return model_ready && model_enabled >= 2;
    endfunction

    task automatic model_reset();
        model_release = 0;
        model_pins[1] = 2'd0;
        model_pins[2] = 2'd0;
        model_pins[3] = 2'd0;
        model_code = 2'd0;
        model_step = 0;
        model_quiet = 0;
        model_sel = 4'b0001;
        model_ready = 1'b0;
        model_hold = 1'b1;
        model_first = 1'b1;
        model_woke = WAKE_CYCLES;
    endtask

    always @(negedge rst_n) begin
        model_reset();
        model_slept = !en;
    end

    always @(negedge en) begin
        model_enabled = 0;
        model_slept = 1'b1;
    end

    always @(posedge clk) begin
        int enabled_before;
        enabled_before = model_enabled;
        if (!en) model_enabled = 0;
        else if (model_enabled < 2) model_enabled++;

        if (!rst_n) begin
            model_reset();
        end else if (model_release < 2) begin
            model_release++;
            if (model_release == 2) model_quiet = 1;
        end else begin
            model_ready = model_step == 0 && model_quiet >= SETTLE_CYCLES &&
                          model_pins[2] == model_code && model_pins[3] == model_code &&
                          enabled_before >= 2 && model_woke >= WAKE_CYCLES;
            if (model_quiet < SETTLE_CYCLES) model_quiet++;
            if (model_woke < WAKE_CYCLES) model_woke++;
            if (enabled_before < 2 || (model_first && model_slept)) model_woke = 1;
            if (enabled_before >= 2) model_hold = 1'b0;
            model_first = 1'b0;

            if (model_step == 1) begin
                model_sel = tap(model_code);
                model_step = 2;
                model_quiet = 1;
            end else if (model_step == 2) begin
                model_step = 0;
            end else if (model_pins[2] == model_pins[3] && model_pins[2] != model_code) begin
                model_code = model_pins[2];
                model_sel = model_sel | tap(model_code);
                model_step = 1;
            end

            model_pins[3] = model_pins[2];
            model_pins[2] = model_pins[1];
            model_pins[1] = gain;
        end
    end

    // CHECKS
    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0d ns, cycle %0d: %s (sel %b, ready %b, pd %b, model %b %b %b)",
                     $time / 1000, cycles, what, sel, ready, pd, model_sel, model_ready_out(),
                     model_pd());
    endtask

    function automatic logic [1:0] code_of(input logic [3:0] taps);
        for (int k = 0; k < 4; k++)
            if (taps == tap(k[1:0])) return k[1:0];
        return 2'bxx;
    endfunction

    // Edges with pd low, counted at the probes. A reset with en high ends the wake count.
    int since_pd = 1 << 30;

    task automatic compare();
        checks++;
        if (sel !== model_sel) fail("sel differs from the model");
        if (ready !== model_ready_out()) fail("ready differs from the model");
        if (pd !== model_pd()) fail("pd differs from the model");
        if ($countones(sel) < 1 || $countones(sel) > 2 || $isunknown(sel))
            fail("not one or two taps closed");
        if ($countones(sel) == 2 && ready !== 1'b0) fail("ready with two taps closed");
        if (ready === 1'b1 && (pd !== 1'b0 || en !== 1'b1)) fail("ready while powered down");
        if (pd === 1'b1) since_pd = 0;
    endtask

    // Edge history of the invariants. A reset clears it, because the asynchronous return to
    // gain 1 is the one change of tap that is not make-before-break.
    logic [3:0] last_sel;
    logic [1:0] last_pins [2:3];
    logic       last_steady;
    logic [3:0] expect_sel;                       // tap that must remain after an overlap
    int         since_open;                       // edges since a tap last opened
    int         since_release;                    // edges seen with rst_n high
    logic       release_slept;                    // en was low during the last reset
    logic       history = 1'b0;
    logic       started = 1'b0;                   // first reset seen

    always @(negedge rst_n) begin
        started = 1'b1;
        history = 1'b0;
        release_slept = !en;
        if (en) since_pd = 1 << 30;
        #(PROBE);
        if (sel !== 4'b0001 || ready !== 1'b0) fail("reset did not select gain 1 at once");
        if (pd !== !en) fail("reset did not pass en to pd");
        compare();
    end

    always @(negedge en) begin
        if (!rst_n) release_slept = 1'b1;
        #(PROBE);
        if (!en && (pd !== 1'b1 || ready !== 1'b0)) fail("en low did not power down at once");
        if (started) compare();
    end

    always @(posedge en) begin
        #(PROBE);
        if (started) compare();
    end

    always @(negedge clk) begin
        #(PROBE);
        if (rst_n === 1'b1 || rst_n === 1'b0) compare();
    end

    always @(posedge clk) begin
        #(PROBE);
        compare();
        if (pd === 1'b0 && since_pd < (1 << 30)) since_pd++;
        if (ready && since_pd <= WAKE_CYCLES) fail("ready before the wake count after pd fell");
        if (rst_n !== 1'b1) begin
            since_release = 0;
            since_open = 0;
        end else begin
            since_release++;
            if (history) begin
                since_open++;
                if (last_sel != sel && $countones(sel) == 1) since_open = 0;
                if (ready && !last_steady)
                    fail("ready although the synchroniser differed from the active tap");
                if ($countones(sel) == 2 && ($countones(last_sel) != 1 || (sel & last_sel) != last_sel))
                    fail("second tap closed other than from one tap");
                if ($countones(last_sel) == 1 && $countones(sel) == 1 && sel != last_sel)
                    fail("tap changed without an overlap");
                if ($countones(last_sel) == 2 && sel != expect_sel)
                    fail("overlap not ended on the new tap after one clock");
                if (ready && since_open < SETTLE_CYCLES) fail("ready before the count after a change");
            end
            if (ready && since_release < SETTLE_CYCLES + 2) fail("ready before the count after reset");
            if (ready && release_slept && since_release < WAKE_CYCLES + 3)
                fail("ready before the wake count after a reset with en low");
            if ($countones(sel) == 2) expect_sel = sel & ~last_sel;
            last_sel = sel;
            last_pins[2] = model_pins[2];
            last_pins[3] = model_pins[3];
            last_steady = $countones(sel) == 1 && last_pins[2] == code_of(sel) &&
                          last_pins[3] == code_of(sel);
            if (!history) since_open = SETTLE_CYCLES;
            history = 1'b1;
        end
    end

    // STIMULUS
    // Offsets from a rising edge. Offset 0 changes the pin with the edge itself, after the
    // flops have sampled it, and PERIOD - 1 is the last picosecond before the next edge.
    function automatic int phase_offset(input int phase);
        case (phase % PHASES)
            0:       return 0;
            1:       return 1;
            2:       return PERIOD / 4;
            3:       return PERIOD / 2;
            4:       return 3 * PERIOD / 4;
            default: return PERIOD - 1;
        endcase
    endfunction

    // Drives the pins right after an edge. Offset 0 uses a nonblocking write, so the flops
    // sample the old level.
    task automatic drive_en(input logic level, input int offset);
        if (offset == 0) en <= level;
        else begin
            #(offset);
            en = level;
        end
    endtask

    task automatic drive_gain(input logic [1:0] code, input int offset);
        if (offset == 0) gain <= code;
        else begin
            #(offset);
            gain = code;
        end
    endtask

    task automatic set_gain(input logic [1:0] code, input int offset);
        @(posedge clk);
        drive_gain(code, offset);
    endtask

    task automatic set_reset(input logic level, input int offset);
        @(posedge clk);
        if (offset == 0) rst_n <= level;
        else begin
            #(offset);
            rst_n = level;
        end
    endtask

    task automatic set_en(input logic level, input int offset);
        @(posedge clk);
        drive_en(level, offset);
    endtask

    task automatic wait_settled(input logic [1:0] code, input string what);
        int waited = 0;
        while ((sel !== tap(code) || ready !== 1'b1) && waited < READY_WAIT) begin
            @(posedge clk);
            #(PROBE);
            waited++;
        end
        if (sel !== tap(code) || ready !== 1'b1) fail({"no ready on the tap ", what});
    endtask

    // Settles on the tap with en high, whatever the state the last case left.
    task automatic steady_on(input logic [1:0] code, input string what);
        if (en !== 1'b1) set_en(1'b1, 1);
        if (sel !== tap(code) || ready !== 1'b1) begin
            set_gain(code, 1);
            wait_settled(code, what);
        end
    endtask

    // Edge counts from the edge before the pin change: first sample at 1, synchroniser at 2,
    // two equal samples at 3, new tap closed at 4, old tap opened at 5.
    task automatic timed_change(input logic [1:0] from, input logic [1:0] to, input int phase);
        int close_at = -1;
        int open_at = -1;
        int ready_at = -1;
        int low_at = -1;
        if (sel !== tap(from) || ready !== 1'b1) fail("directed change not started from a steady tap");
        set_gain(to, phase_offset(phase));
        for (int n = 1; n <= SETTLE_CYCLES + 12; n++) begin
            @(posedge clk);
            #(PROBE);
            if (close_at < 0 && $countones(sel) == 2) close_at = n;
            if (close_at > 0 && open_at < 0 && $countones(sel) == 1) open_at = n;
            if (low_at < 0 && ready === 1'b0) low_at = n;
            if (low_at > 0 && ready_at < 0 && ready === 1'b1) ready_at = n;
        end
        if (close_at != 4) fail($sformatf("new tap closed at edge %0d, not 4", close_at));
        if (open_at != 5) fail($sformatf("old tap opened at edge %0d, not 5", open_at));
        if (low_at != 3) fail($sformatf("ready fell at edge %0d, not 3", low_at));
        if (ready_at != 5 + SETTLE_CYCLES)
            fail($sformatf("ready rose %0d edges after the old tap opened, not %0d",
                           ready_at - open_at, SETTLE_CYCLES));
        if (sel !== tap(to)) fail("directed change did not end on the new tap");
    endtask

    // The same change with en low: the taps move as usual and ready stays low.
    task automatic timed_change_asleep(input logic [1:0] from, input logic [1:0] to, input int phase);
        int close_at = -1;
        int open_at = -1;
        if (sel !== tap(from) || en !== 1'b0) fail("asleep change not started asleep on a steady tap");
        set_gain(to, phase_offset(phase));
        for (int n = 1; n <= 12; n++) begin
            @(posedge clk);
            #(PROBE);
            if (close_at < 0 && $countones(sel) == 2) close_at = n;
            if (close_at > 0 && open_at < 0 && $countones(sel) == 1) open_at = n;
            if (ready !== 1'b0 || pd !== 1'b1) fail("ready or pd moved while en was low");
        end
        if (close_at != 4) fail($sformatf("asleep, new tap closed at edge %0d, not 4", close_at));
        if (open_at != 5) fail($sformatf("asleep, old tap opened at edge %0d, not 5", open_at));
        if (sel !== tap(to)) fail("asleep change did not end on the new tap");
    endtask

    // en rises at the phase: first sample at edge 1, synchroniser and pd's fall at edge 2, and
    // ready exactly WAKE_CYCLES edges later, or when a late count after a change runs out.
    // After a reset that ended with en low, pd follows en alone and is low by edge 1; the
    // model checks that it falls with en.
    task automatic timed_wake(input int phase, input int settle_ready_at, input string what,
                              input bit after_reset = 1'b0);
        int fall_at = -1;
        int ready_at = -1;
        int expect_at;
        expect_at = 2 + WAKE_CYCLES;
        if (settle_ready_at > expect_at) expect_at = settle_ready_at;
        if (en !== 1'b0 || pd !== 1'b1 || ready !== 1'b0) fail({"wake not started asleep, ", what});
        set_en(1'b1, phase_offset(phase));
        for (int n = 1; n <= expect_at + 4; n++) begin
            @(posedge clk);
            #(PROBE);
            if (fall_at < 0 && pd === 1'b0) fall_at = n;
            if (ready_at < 0 && ready === 1'b1) ready_at = n;
        end
        if (fall_at != (after_reset ? 1 : 2))
            fail($sformatf("pd fell at edge %0d, not %0d, %s", fall_at, after_reset ? 1 : 2, what));
        if (ready_at != expect_at)
            fail($sformatf("ready rose at edge %0d, not %0d, %s", ready_at, expect_at, what));
    endtask

    task automatic sleep(input int offset);
        set_en(1'b0, offset);
        if (offset != 0) begin
            #(PROBE);
            if (pd !== 1'b1 || ready !== 1'b0) fail("pd or ready did not follow en at once");
        end
    endtask

    task automatic reset_pulse(input int assert_offset, input int cycles_low, input bit stop_clock,
                               input logic [1:0] pins_during, input int release_offset);
        set_reset(1'b0, assert_offset);
        if (stop_clock) begin
            #(PERIOD / 8);
            clock_run = 1'b0;
            #(3 * PERIOD);
            gain = pins_during;
            #(2 * PERIOD + PERIOD / 3);
            if (sel !== 4'b0001 || ready !== 1'b0) fail("reset not held with the clock stopped");
            if (pd !== !en) fail("pd left en during reset with the clock stopped");
            clock_run = 1'b1;
        end else begin
            gain <= pins_during;
        end
        repeat (cycles_low) @(posedge clk);
        set_reset(1'b1, release_offset);
    endtask

    // With the pins at 0 through reset, ready must rise at exactly the edge that ends the count.
    task automatic timed_release(input int phase, input bit asleep);
        int ready_at = -1;
        int expect_at;
        expect_at = SETTLE_CYCLES + 2;
        if (asleep && WAKE_CYCLES + 3 > expect_at) expect_at = WAKE_CYCLES + 3;
        set_gain(2'd0, 1);
        if (asleep) begin
            set_reset(1'b0, phase_offset(phase));
            repeat (1 + phase % 3) @(posedge clk);
            sleep(phase_offset(phase + 2));
            #(PERIOD / 8);
            if (phase % 2) begin
                clock_run = 1'b0;
                #(2 * PERIOD);
            end
            en = 1'b1;
            #(PROBE);
            if (pd !== 1'b0) fail("pd did not fall with en while reset held");
            clock_run = 1'b1;
            repeat (phase % 4) @(posedge clk);
            set_reset(1'b1, phase_offset(phase + 1));
        end else begin
            reset_pulse(phase_offset(phase), 2, 1'b0, 2'd0, phase_offset(phase + 1));
        end
        for (int n = 1; n <= expect_at + 6; n++) begin
            @(posedge clk);
            #(PROBE);
            if (ready_at < 0 && ready === 1'b1) ready_at = n;
        end
        if (ready_at != expect_at)
            fail($sformatf("ready rose at edge %0d after reset, not %0d%s", ready_at, expect_at,
                           asleep ? ", en risen during reset" : ""));
    endtask

    function automatic int draw(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    initial begin
        gain = 2'd0;
        en = 1'b1;
        rst_n = 1'b1;
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(2 * PERIOD);
        if (sel !== 4'b0001 || ready !== 1'b0 || pd !== 1'b0)
            fail("no reset with the clock stopped at start");
        clock_run = 1'b1;
        set_reset(1'b1, PERIOD / 4);
        wait_settled(2'd0, "after the first reset");

        // EVERY GAIN TO EVERY OTHER GAIN, AT EVERY PHASE
        for (int phase = 0; phase < PHASES; phase++)
            for (int from = 0; from < 4; from++)
                for (int to = 0; to < 4; to++)
                    if (from != to) begin
                        if (sel !== tap(from[1:0])) begin
                            set_gain(from[1:0], 1);
                            wait_settled(from[1:0], "before a directed change");
                        end
                        timed_change(from[1:0], to[1:0], phase + from);
                    end

        // RESET AT EVERY PHASE, WITH EN HIGH AND WITH EN RISING WHILE RST_N IS LOW
        for (int phase = 0; phase < PHASES; phase++) timed_release(phase, 1'b0);
        for (int phase = 0; phase < PHASES; phase++) timed_release(phase, 1'b1);

        // EN RISING AFTER THE RELEASE
        // Step k raises en k edges after rst_n rises, on either side of the first live edge.
        // pd follows en alone until the synchroniser first sees it high.
        for (int step = 0; step <= 5; step++) begin
            steady_on(2'd1, "before en rises after a release");
            sleep(phase_offset(step + 2));
            repeat (2) @(posedge clk);
            reset_pulse(phase_offset(step + 3), 2, 1'b0, 2'd1, phase_offset(step + 4));
            repeat (step) @(posedge clk);
            drive_en(1'b1, phase_offset(step + 5));
            wait_settled(2'd1, "after en rose after a release");
        end

        // POWER-DOWN AND WAKE AT EVERY PHASE
        for (int phase = 0; phase < PHASES; phase++) begin
            steady_on(phase[1:0], "before a wake");
            sleep(phase_offset(phase));
            repeat (2 + phase) @(posedge clk);
            timed_wake(phase + 1, 0, "after a sleep with the clock running");
        end

        // POWER-DOWN WITH THE CLOCK STOPPED
        // en falls, and at odd phases rises again, before the clock resumes, so pd and ready
        // must move with en alone and ready must not return with en.
        for (int phase = 0; phase < PHASES; phase++) begin
            int fall_at, ready_at;
            fall_at = -1;
            ready_at = -1;
            steady_on(2'd2, "before a stopped-clock sleep");
            @(posedge clk);
            #(phase_offset(phase) + PERIOD / 8);
            clock_run = 1'b0;
            #(2 * PERIOD);
            en = 1'b0;
            #(PROBE);
            if (pd !== 1'b1 || ready !== 1'b0) fail("en low did not power down with the clock stopped");
            #(2 * PERIOD);
            if (phase % 2) begin
                en = 1'b1;
                #(PROBE);
                if (pd !== 1'b1 || ready !== 1'b0) fail("en high woke without the clock");
                #(2 * PERIOD);
            end
            clock_run = 1'b1;
            if (phase % 2 == 0) set_en(1'b1, phase_offset(phase));
            for (int n = 1; n <= WAKE_CYCLES + 6; n++) begin
                @(posedge clk);
                #(PROBE);
                if (fall_at < 0 && pd === 1'b0) fall_at = n;
                if (ready_at < 0 && ready === 1'b1) ready_at = n;
            end
            if (fall_at != 2) fail($sformatf("pd fell at edge %0d after a stopped clock, not 2", fall_at));
            if (ready_at != 2 + WAKE_CYCLES)
                fail($sformatf("ready rose at edge %0d after a stopped clock, not %0d", ready_at,
                               2 + WAKE_CYCLES));
        end

        // EN PULSES SHORTER THAN A CLOCK
        for (int phase = 1; phase < PHASES; phase++) begin
            steady_on(2'd1, "before a short en pulse");
            @(posedge clk);
            #(phase_offset(phase) / 2 + 1);
            en = 1'b0;
            #(PROBE);
            if (pd !== 1'b1 || ready !== 1'b0) fail("a short en pulse did not power down");
            #((PERIOD - phase_offset(phase)) / 4 + 1);
            en = 1'b1;
            #(PROBE);
            if (pd !== 1'b1 || ready !== 1'b0) fail("ready or pd returned with en before the synchroniser");
            wait_settled(2'd1, "after a short en pulse");
        end

        // GAIN CHANGES WHILE POWERED DOWN
        for (int phase = 0; phase < PHASES; phase++) begin
            logic [1:0] from, to;
            from = phase[1:0];
            to = 2'd3 - phase[1:0];
            steady_on(from, "before an asleep change");
            sleep(phase_offset(phase));
            repeat (1 + phase % 3) @(posedge clk);
            timed_change_asleep(from, to, phase + 1);
            repeat (phase * 5) @(posedge clk);
            timed_wake(phase, 0, "after an asleep change");
            if (sel !== tap(to)) fail("woke on another tap than the asleep change chose");
        end

        // GAIN CHANGE DURING THE WAKE COUNT
        // Step k changes the pins k edges after en rises, so the old tap opens at k + 5 and
        // ready waits for the later of the two counts. k stays below WAKE_CYCLES, so ready
        // cannot rise before the change.
        for (int step = 0; step < 12; step++) begin
            int lead;
            lead = step * (WAKE_CYCLES - 1) / 11;
            steady_on(2'd0, "before a change while waking");
            sleep(phase_offset(step));
            repeat (3) @(posedge clk);
            fork
                timed_wake(step + 1, lead + 5 + SETTLE_CYCLES, "with a change while waking");
                begin
                    @(posedge clk);
                    repeat (lead) @(posedge clk);
                    drive_gain((step & 1) ? 2'd3 : 2'd1, phase_offset(step + 2));
                end
            join
        end

        // RESET WHILE POWERED DOWN
        for (int phase = 0; phase < PHASES; phase++) begin
            steady_on(2'd3, "before a reset asleep");
            sleep(phase_offset(phase));
            repeat (2) @(posedge clk);
            reset_pulse(phase_offset(phase + 1), 1 + phase % 3, phase % 2 == 1, 2'd2,
                        phase_offset(phase + 3));
            repeat (12 + phase) @(posedge clk);
            #(PROBE);
            if (pd !== 1'b1 || ready !== 1'b0 || sel !== tap(2'd2))
                fail("a reset asleep did not stay powered down on the pins' tap");
            timed_wake(phase, 0, "after a reset asleep", 1'b1);
        end

        // EN TOGGLED THROUGH A CHANGE AND THROUGH THE WAKE COUNT
        // Every state up to the settling count, then steps of an eighth of it.
        for (int step = -3; step <= SETTLE_CYCLES + 2; step += step < 8 ? 1 : 1 + SETTLE_CYCLES / 8) begin
            logic [1:0] from, to;
            int phase;
            from = (step & 1) ? 2'd2 : 2'd1;
            to = (step % 3 == 0) ? 2'd3 : 2'd0;
            phase = step + 3;
            steady_on(from, "before an en case in a change");
            set_gain(to, phase_offset(phase));
            repeat (3 + step) @(posedge clk);
            sleep(phase_offset(phase + 1));
            repeat (phase % 4) @(posedge clk);
            set_en(1'b1, phase_offset(phase + 2));
            wait_settled(to, "after en toggled in a change");
        end
        for (int step = 0; step <= 12; step++) begin
            int lead;
            lead = step * (WAKE_CYCLES + 4) / 10;
            steady_on(2'd2, "before an en case in the wake count");
            sleep(phase_offset(step));
            repeat (2) @(posedge clk);
            set_en(1'b1, phase_offset(step + 1));
            repeat (lead) @(posedge clk);
            sleep(phase_offset(step + 2));
            repeat (step % 3) @(posedge clk);
            timed_wake(step + 3, 0, "after en toggled in the wake count");
        end

        // RESET IN EVERY STATE OF THE SEQUENCER AND THE COUNT
        // Step k counts edges from the closing of the new tap: negative in the synchroniser,
        // 0 in the overlap, 1 on the opening of the old tap, and through the count to idle.
        for (int step = -3; step <= SETTLE_CYCLES + 2; step++) begin
            logic [1:0] from, to;
            int phase;
            from = (step & 1) ? 2'd2 : 2'd1;
            to = (step % 3 == 0) ? 2'd3 : 2'd0;
            phase = step + 3;
            steady_on(from, "before a reset case");
            set_gain(to, phase_offset(phase));
            repeat (3 + step) @(posedge clk);
            reset_pulse(phase_offset(phase), 1 + (phase % 3), phase % 4 == 0, to,
                        phase_offset(phase + 2));
            wait_settled(to, "after a reset case");
        end

        // RESET IN THE WAKE COUNT
        // A reset with en high ends the count, so ready follows the settling count alone.
        for (int step = 0; step < 8; step++) begin
            steady_on(2'd1, "before a reset in the wake count");
            sleep(phase_offset(step));
            repeat (2) @(posedge clk);
            set_en(1'b1, phase_offset(step + 1));
            repeat (step * WAKE_CYCLES / 8) @(posedge clk);
            reset_pulse(phase_offset(step + 2), 1 + step % 3, step % 3 == 0, 2'd1,
                        phase_offset(step + 4));
            wait_settled(2'd1, "after a reset in the wake count");
        end

        // RANDOM SEQUENCES
        random_end = cycles + RANDOM_CYCLES;
        while (cycles < random_end) begin
            int action, offset;
            action = draw(100);
            offset = draw(4) == 0 ? phase_offset(draw(PHASES)) : draw(PERIOD);
            if (action < 2) begin
                reset_pulse(offset, 1 + draw(4), draw(3) == 0, draw(4), draw(PERIOD));
            end else if (action < 12) begin
                set_gain({draw(2) == 1, gain[0]}, offset);
                repeat (draw(3)) @(posedge clk);
                set_gain({gain[1], draw(2) == 1}, draw(PERIOD));
            end else if (action < 20) begin
                set_en(!en, offset);
            end else if (action < 23) begin
                @(posedge clk);
                drive_en(1'b0, offset);
                #(1 + draw(2 * PERIOD));
                en = 1'b1;
            end else if (action < 24) begin
                @(posedge clk);
                #(offset + PERIOD / 8);
                clock_run = 1'b0;
                #(PERIOD / 3 + draw(3 * PERIOD));
                if (draw(2)) en = !en;
                if (draw(3) == 0) rst_n = !rst_n;
                #(PERIOD / 3 + draw(3 * PERIOD));
                if (draw(2)) en = !en;
                clock_run = 1'b1;
                if (!rst_n) set_reset(1'b1, draw(PERIOD));
            end else begin
                set_gain(draw(4), offset);
            end
            case (draw(5))
                0:       repeat (draw(4)) @(posedge clk);
                1:       repeat (draw(SETTLE_CYCLES + 8)) @(posedge clk);
                2:       repeat (SETTLE_CYCLES + draw(12)) @(posedge clk);
                3:       repeat (draw(WAKE_CYCLES + 8)) @(posedge clk);
                default: repeat (2 + draw(10)) @(posedge clk);
            endcase
        end

        steady_on(2'd0, "at the end");
        repeat (4) @(posedge clk);
        #(PERIOD / 2);
        $display("settle cycles = %0d", SETTLE_CYCLES);
        $display("wake cycles = %0d", WAKE_CYCLES);
        $display("cycles = %0d", cycles);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
