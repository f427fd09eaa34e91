// Self-checking testbench of gainctl against a cycle model of its own.

`timescale 1ps / 1ps

module gainctl_tb #(
    parameter int SETTLE_CYCLES = 128,
    parameter int RANDOM_CYCLES = 20000,
    parameter int SEED = 1
);

    localparam int PERIOD = 20000;                // 50 MHz
    localparam int PROBE = 3;                     // check delay after each clock edge
    localparam int PHASES = 6;
    localparam int READY_WAIT = 2 * SETTLE_CYCLES + 40;

    logic       clk = 1'b0;
    logic       clock_run = 1'b0;
    logic       rst_n;
    logic [1:0] gain;
    logic [3:0] sel;
    logic       ready;

    int failures = 0;
    int checks = 0;
    int cycles = 0;
    int seed = SEED;
    int random_end;

    gainctl #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .gain  (gain),
        .sel   (sel),
        .ready (ready)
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
    logic       model_ready;

    function automatic logic [3:0] tap(input logic [1:0] code);
        return 4'b0001 << code;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_release = 0;
            model_pins[1] = 2'd0;
            model_pins[2] = 2'd0;
            model_pins[3] = 2'd0;
            model_code = 2'd0;
            model_step = 0;
            model_quiet = 0;
            model_sel = 4'b0001;
            model_ready = 1'b0;
        end else if (model_release < 2) begin
            model_release++;
            if (model_release == 2) model_quiet = 1;
        end else begin
            model_ready = model_step == 0 && model_quiet >= SETTLE_CYCLES &&
                          model_pins[2] == model_code && model_pins[3] == model_code;
            if (model_quiet < SETTLE_CYCLES) model_quiet++;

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
            $display("FAIL at %0d ns, cycle %0d: %s (sel %b, ready %b, model %b %b)",
                     $time / 1000, cycles, what, sel, ready, model_sel, model_ready);
    endtask

    function automatic logic [1:0] code_of(input logic [3:0] taps);
        for (int k = 0; k < 4; k++)
            if (taps == tap(k[1:0])) return k[1:0];
        return 2'bxx;
    endfunction

    task automatic compare();
        checks++;
        if (sel !== model_sel) fail("sel differs from the model");
        if (ready !== model_ready) fail("ready differs from the model");
        if ($countones(sel) < 1 || $countones(sel) > 2 || $isunknown(sel))
            fail("not one or two taps closed");
        if ($countones(sel) == 2 && ready !== 1'b0) fail("ready with two taps closed");
    endtask

    // Edge history of the invariants. A reset clears it, because the asynchronous return to
    // gain 1 is the one change of tap that is not make-before-break.
    logic [3:0] last_sel;
    logic [1:0] last_pins [2:3];
    logic       last_steady;
    logic [3:0] expect_sel;                       // tap that must remain after an overlap
    int         since_open;                       // edges since a tap last opened
    int         since_release;                    // edges seen with rst_n high
    logic       history = 1'b0;

    always @(negedge rst_n) begin
        history = 1'b0;
        #(PROBE);
        if (sel !== 4'b0001 || ready !== 1'b0) fail("reset did not select gain 1 at once");
        compare();
    end

    always @(negedge clk) begin
        #(PROBE);
        if (rst_n === 1'b1 || rst_n === 1'b0) compare();
    end

    always @(posedge clk) begin
        #(PROBE);
        compare();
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

    task automatic set_gain(input logic [1:0] code, input int offset);
        @(posedge clk);
        if (offset == 0) gain <= code;
        else begin
            #(offset);
            gain = code;
        end
    endtask

    task automatic set_reset(input logic level, input int offset);
        @(posedge clk);
        if (offset == 0) rst_n <= level;
        else begin
            #(offset);
            rst_n = level;
        end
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
            clock_run = 1'b1;
        end else begin
            gain <= pins_during;
        end
        repeat (cycles_low) @(posedge clk);
        set_reset(1'b1, release_offset);
    endtask

    // With the pins at 0 through reset, ready must rise at exactly the edge that ends the count.
    task automatic timed_release(input int phase);
        int ready_at = -1;
        set_gain(2'd0, 1);
        reset_pulse(phase_offset(phase), 2, 1'b0, 2'd0, phase_offset(phase + 1));
        for (int n = 1; n <= SETTLE_CYCLES + 8; n++) begin
            @(posedge clk);
            #(PROBE);
            if (ready_at < 0 && ready === 1'b1) ready_at = n;
        end
        if (ready_at != SETTLE_CYCLES + 2)
            fail($sformatf("ready rose at edge %0d after reset, not %0d", ready_at, SETTLE_CYCLES + 2));
    endtask

    function automatic int draw(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    initial begin
        gain = 2'd0;
        rst_n = 1'b1;
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(2 * PERIOD);
        if (sel !== 4'b0001 || ready !== 1'b0) fail("no reset with the clock stopped at start");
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

        // RESET AT EVERY PHASE
        for (int phase = 0; phase < PHASES; phase++) timed_release(phase);

        // BITS ACROSS ONE EDGE AND CODES HELD FOR ONE SAMPLE
        for (int phase = 0; phase < PHASES; phase++) begin
            logic [3:0] held;
            set_gain(2'd0, 1);
            wait_settled(2'd0, "before a skewed change");
            set_gain(2'd2, phase_offset(phase));
            set_gain(2'd3, phase_offset(phase));
            for (int n = 0; n < 8; n++) begin
                @(posedge clk);
                #(PROBE);
                if (sel[2]) fail("code 2 taken between 0 and 3");
            end
            wait_settled(2'd3, "after a skewed change");
            held = sel;
            set_gain(2'd1, phase_offset(phase));
            set_gain(2'd3, phase_offset(phase));
            for (int n = 0; n < 8; n++) begin
                @(posedge clk);
                #(PROBE);
                if (sel !== held) fail("code held for one sample was taken");
            end
            wait_settled(2'd3, "after a one-sample code");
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
            if (sel !== tap(from) || ready !== 1'b1) begin
                set_gain(from, 1);
                wait_settled(from, "before a reset case");
            end
            set_gain(to, phase_offset(phase));
            repeat (3 + step) @(posedge clk);
            reset_pulse(phase_offset(phase), 1 + (phase % 3), phase % 4 == 0, to,
                        phase_offset(phase + 2));
            wait_settled(to, "after a reset case");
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
            end else begin
                set_gain(draw(4), offset);
            end
            case (draw(4))
                0:       repeat (draw(4)) @(posedge clk);
                1:       repeat (draw(SETTLE_CYCLES + 8)) @(posedge clk);
                2:       repeat (SETTLE_CYCLES + draw(12)) @(posedge clk);
                default: repeat (2 + draw(10)) @(posedge clk);
            endcase
        end

        repeat (4) @(posedge clk);
        #(PERIOD / 2);
        $display("settle cycles = %0d", SETTLE_CYCLES);
        $display("cycles = %0d", cycles);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
