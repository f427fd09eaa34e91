// Gain tap controller stub that holds the wake-up count as gainctl does.

module gainctl #(
    parameter int SETTLE_CYCLES = 128,
    // Clocks from the synchronised rise of en until ready
    parameter int WAKE_CYCLES = 2500
) (
    input  logic clk,
    output logic ready
);
    assign ready = clk;
endmodule
