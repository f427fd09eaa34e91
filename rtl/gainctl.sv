// Gain tap controller that switches taps make-before-break.

`timescale 1ps / 1ps

module gainctl #(
    // Clocks from the opening of the old tap, or from the release of reset, until ready. 128 is
    // 2.56 us at 50 MHz against at most 1.92 us of settling to 0.1 % at the slow corners.
    parameter int SETTLE_CYCLES = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain,
    output logic [3:0] sel,
    output logic       ready
);

    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);

    typedef enum logic [1:0] {
        IDLE,
        OVERLAP,
        RELEASE
    } state_t;

    logic [1:0]              reset_pipe;
    logic                    reset_n;
    logic [1:0]              gain_meta;
    logic [1:0]              gain_sync;
    logic [1:0]              gain_last;
    logic [1:0]              active;        // code of the selected tap
    logic                    change;
    logic                    settled;
    logic [SETTLE_WIDTH-1:0] settle;        // clocks left before ready
    state_t                  state;

    // RESET SYNCHRONISER
    // Assertion reaches every flop at once through the async clear, so sel
    // returns to gain 1 with the clock stopped. Only the release waits for clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // GAIN SYNCHRONISER
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gain_meta <= 2'd0;
            gain_sync <= 2'd0;
            gain_last <= 2'd0;
        end else begin
            gain_meta <= gain;
            gain_sync <= gain_meta;
            gain_last <= gain_sync;
        end
    end

    // A code is taken only after two equal samples, because bits that cross
    // on different edges can show an intermediate code for one clock.
    assign change = (gain_sync == gain_last) && (gain_sync != active);

    // ready needs both settled stages on the active code. gain_meta is left out
    // because it may still be metastable.
    assign settled = (state == IDLE) && (settle == '0) &&
                     (gain_sync == active) && (gain_last == active);

    // TAP SEQUENCER
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= IDLE;
            active <= 2'd0;
            sel    <= 4'b0001;
            ready  <= 1'b0;
            settle <= SETTLE_WIDTH'(SETTLE_CYCLES - 1);
        end else begin
            ready <= settled;
            if (settle != '0) settle <= settle - 1'b1;

            case (state)
                IDLE: begin
                    if (change) begin
                        sel    <= sel | (4'b0001 << gain_sync);
                        active <= gain_sync;
                        state  <= OVERLAP;
                    end
                end
                OVERLAP: begin
                    sel    <= 4'b0001 << active;
                    settle <= SETTLE_WIDTH'(SETTLE_CYCLES - 1);
                    state  <= RELEASE;
                end
                RELEASE: begin
                    state <= IDLE;
                end
                default: begin
                    sel   <= 4'b0001 << active;
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
