// Reset test of gainctl that counts unknown outputs from the first reset on.

`timescale 1ps / 1ps

module gainctl_reset_tb #(
    parameter int SETTLE_CYCLES = 64,
    parameter int WAKE_CYCLES = 1000
);

    localparam int PERIOD = 20000;                // 50 MHz
    localparam int STEP = PERIOD / 4;             // sampling grid
    localparam int READY_EDGES = 2 * (SETTLE_CYCLES + WAKE_CYCLES + 20);

    logic       clk;
    logic       rst_n;
    logic       en;
    logic [1:0] gain;
    logic [3:0] sel;
    logic       ready;
    logic       pd;

    int unknowns = 0;
    int checks = 0;
    int failures = 0;
    logic sampling = 1'b0;

    gainctl #(.SETTLE_CYCLES(SETTLE_CYCLES), .WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .gain  (gain),
        .sel   (sel),
        .ready (ready),
        .pd    (pd)
    );

    // SAMPLING
    // Every quarter period, offset from the clock edges, and 1 ps after every reset or en edge.
    task automatic sample(input string where);
        checks++;
        if ($isunknown(sel)) begin
            unknowns++;
            if (unknowns <= 20) $display("UNKNOWN sel %b at %0d ps, %s", sel, $time, where);
        end
        if ($isunknown(ready)) begin
            unknowns++;
            if (unknowns <= 20) $display("UNKNOWN ready %b at %0d ps, %s", ready, $time, where);
        end
        if ($isunknown(pd)) begin
            unknowns++;
            if (unknowns <= 20) $display("UNKNOWN pd %b at %0d ps, %s", pd, $time, where);
        end
    endtask

    initial begin
        #(STEP / 2 + 1);
        forever begin
            if (sampling) sample("grid");
            #(STEP);
        end
    end

    always @(rst_n or en) begin
        if (rst_n === 1'b0) sampling = 1'b1;
        #1;
        if (sampling) sample("after a reset or en edge");
        if (rst_n === 1'b0 && (sel !== 4'b0001 || ready !== 1'b0 || pd !== !en)) begin
            failures++;
            $display("FAIL reset gave sel %b ready %b pd %b with en %b at %0d ps", sel, ready, pd,
                     en, $time);
        end
        if (en === 1'b0 && (pd !== 1'b1 || ready !== 1'b0)) begin
            failures++;
            $display("FAIL en low gave pd %b ready %b at %0d ps", pd, ready, $time);
        end
    end

    // CLOCK
    task automatic clock(input int edges);
        repeat (edges) begin
            #(PERIOD / 2);
            clk = ~clk;
        end
    endtask

    // CASES
    initial begin
        clk = 1'bx;
        rst_n = 1'bx;
        en = 1'bx;
        gain = 2'bxx;

        // Power-up: clock, reset and pins unknown, then reset with the clock stopped and en high
        #(3 * PERIOD);
        en = 1'b1;
        rst_n = 1'b0;
        #(2 * PERIOD);
        clk = 1'b0;
        gain = 2'bzz;
        clock(6);

        // Release with the pins known
        gain = 2'd3;
        #(PERIOD / 4);
        rst_n = 1'b1;
        clock(READY_EDGES);

        // Reset with the clock stopped high, pins floating, en low and back high while held
        clock(1);
        #(PERIOD / 8);
        rst_n = 1'b0;
        gain = 2'bzz;
        #(PERIOD);
        en = 1'b0;
        #(PERIOD);
        en = 1'b1;
        #(PERIOD);
        gain = 2'd1;
        clock(3);
        rst_n = 1'b1;
        clock(READY_EDGES);

        // Reset during a tap change, at a rising edge and at a falling edge, the first with
        // en low through the reset and the release
        gain = 2'd2;
        clock(8);
        en = 1'b0;
        rst_n = 1'b0;
        #1;
        gain = 2'bxx;
        clock(4);
        gain = 2'd0;
        #(PERIOD / 3);
        rst_n = 1'b1;
        clock(7);
        #(PERIOD / 5);
        en = 1'b1;
        clock(READY_EDGES);

        gain = 2'd3;
        clock(9);
        rst_n = 1'b0;
        clock(3);
        rst_n = 1'b1;
        clock(READY_EDGES);

        // Reset pulse of 1 ps with the clock running, then en pulses of 2 ps inside a reset
        gain = 2'd1;
        clock(7);
        #(PERIOD / 5);
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        clock(READY_EDGES);

        clock(5);
        #(PERIOD / 7);
        rst_n = 1'b0;
        clock(2);
        #(PERIOD / 9);
        en = 1'b0;
        #2;
        en = 1'b1;
        clock(1);
        #(PERIOD / 11);
        en = 1'b0;
        #2;
        en = 1'b1;
        #(PERIOD / 3);
        rst_n = 1'b1;
        clock(READY_EDGES);

        // en toggled with the clock unknown while reset is held, released high
        rst_n = 1'b0;
        clk = 1'bx;
        #(PERIOD / 2);
        en = 1'b0;
        #(PERIOD);
        en = 1'b1;
        #(PERIOD / 2);
        clk = 1'b1;
        #(PERIOD / 2);
        rst_n = 1'b1;
        clock(READY_EDGES);

        // en rising at the release and falling two clocks after it
        clock(3);
        en = 1'b0;
        #(PERIOD / 6);
        rst_n = 1'b0;
        clock(4);
        rst_n = 1'b1;
        en = 1'b1;
        clock(4);
        en = 1'b0;
        clock(6);
        en = 1'b1;
        clock(READY_EDGES);

        if (ready !== 1'b1 || pd !== 1'b0) begin
            failures++;
            $display("FAIL ready %b pd %b at the end", ready, pd);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
