// Reset test of gainctl that counts unknown outputs from the first reset on.

`timescale 1ps / 1ps

module gainctl_reset_tb #(
    parameter int SETTLE_CYCLES = 128
);

    localparam int PERIOD = 20000;                // 50 MHz
    localparam int STEP = PERIOD / 4;             // sampling grid

    logic       clk;
    logic       rst_n;
    logic [1:0] gain;
    logic [3:0] sel;
    logic       ready;

    int unknowns = 0;
    int checks = 0;
    int failures = 0;
    logic sampling = 1'b0;

    gainctl #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .gain  (gain),
        .sel   (sel),
        .ready (ready)
    );

    // SAMPLING
    // Every quarter period, offset from the clock edges, and 1 ps after every reset edge.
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
    endtask

    initial begin
        #(STEP / 2 + 1);
        forever begin
            if (sampling) sample("grid");
            #(STEP);
        end
    end

    always @(rst_n) begin
        if (rst_n === 1'b0) sampling = 1'b1;
        #1;
        if (sampling) sample("after a reset edge");
        if (rst_n === 1'b0 && (sel !== 4'b0001 || ready !== 1'b0)) begin
            failures++;
            $display("FAIL reset gave sel %b ready %b at %0d ps", sel, ready, $time);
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
        gain = 2'bxx;

        // Power-up: clock, reset and pins unknown, then reset with the clock stopped
        #(3 * PERIOD);
        rst_n = 1'b0;
        #(2 * PERIOD);
        clk = 1'b0;
        gain = 2'bzz;
        clock(6);

        // Release with the pins known
        gain = 2'd3;
        #(PERIOD / 4);
        rst_n = 1'b1;
        clock(2 * (SETTLE_CYCLES + 20));

        // Reset with the clock stopped high, pins floating
        clock(1);
        #(PERIOD / 8);
        rst_n = 1'b0;
        gain = 2'bzz;
        #(3 * PERIOD);
        gain = 2'd1;
        clock(3);
        rst_n = 1'b1;
        clock(2 * (SETTLE_CYCLES + 20));

        // Reset during a tap change, at a rising edge and at a falling edge
        gain = 2'd2;
        clock(8);
        rst_n = 1'b0;
        #1;
        gain = 2'bxx;
        clock(4);
        gain = 2'd0;
        #(PERIOD / 3);
        rst_n = 1'b1;
        clock(2 * (SETTLE_CYCLES + 20));

        gain = 2'd3;
        clock(9);
        rst_n = 1'b0;
        clock(3);
        rst_n = 1'b1;
        clock(2 * (SETTLE_CYCLES + 20));

        // Reset pulse of 1 ps with the clock running and the clock unknown while held
        gain = 2'd1;
        clock(7);
        #(PERIOD / 5);
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        clock(2 * (SETTLE_CYCLES + 20));

        rst_n = 1'b0;
        clk = 1'bx;
        #(2 * PERIOD);
        clk = 1'b1;
        #(PERIOD / 2);
        rst_n = 1'b1;
        clock(2 * (SETTLE_CYCLES + 20));

        if (ready !== 1'b1) begin
            failures++;
            $display("FAIL ready low at the end");
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
