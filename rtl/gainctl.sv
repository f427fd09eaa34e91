// Gain tap controller that switches taps make-before-break and powers the amplifier down.

`timescale 1ps / 1ps

module gainctl #(
    // Clocks from the opening of the old tap, or from the release of reset, until ready. 64 is
    // 1.28 us at 50 MHz against about 0.4 us of settling to 0.1 % at the slow corners.
    parameter int SETTLE_CYCLES = 64,
    // Clocks from the rise of the synchronised en until ready. 1000 is 20 us at 50 MHz against
    // at most 7 us of wake-up at the four corners.
    parameter int WAKE_CYCLES = 1000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] gain,
    output logic [3:0] sel,
    output logic       ready,
    output logic       pd
);

    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int WAKE_WIDTH = $clog2(WAKE_CYCLES + 1);

    typedef enum logic [1:0] {
        IDLE,
        OVERLAP,
        RELEASE
    } state_t;

    logic [1:0]              reset_pipe;
    logic                    reset_n;
    logic                    en_meta;
    logic                    en_sync;
    logic                    slept;         // en low since rst_n last fell
    logic                    hold;          // pd follows en alone
    logic                    released;      // first clock after reset has passed
    logic [1:0]              gain_meta;
    logic [1:0]              gain_sync;
    logic [1:0]              gain_last;
    logic [1:0]              active;        // code of the selected tap
    logic                    change;
    logic                    settled;
    logic                    awake;
    logic [SETTLE_WIDTH-1:0] settle;        // clocks left before ready
    logic [WAKE_WIDTH-1:0]   wake;          // clocks left before the amplifier is awake
    logic                    ready_q;
    state_t                  state;

    // RESET SYNCHRONISER
    // Assertion reaches every flop at once through the async clear, so sel
    // returns to gain 1 with the clock stopped. Only the release waits for clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // ENABLE SYNCHRONISER
    // en low clears both stages at once, so pd rises and ready falls with the
    // clock stopped. Reset leaves them running, because it does not power down.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // POWER-DOWN THROUGH RESET
    // From reset until en_sync is first high after it, pd follows en alone, so pd is known
    // with the clock stopped and a rise of en while rst_n is low lowers pd at once. If en was
    // low at any time since rst_n fell, the first clock after the release loads the whole
    // wake count, so ready comes WAKE_CYCLES after the release at the earliest. A reset with
    // en high throughout ends any wake count.

    // The fall of rst_n clocks slept low, because a flop cleared by reset could not record a
    // low en while rst_n is held.
    always_ff @(negedge rst_n or negedge en) begin
        if (!en) slept <= 1'b1;
        else     slept <= 1'b0;
    end

    // hold lets go only with en_sync high, when pd is low either way.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            hold     <= 1'b1;
            released <= 1'b0;
        end else begin
            released <= 1'b1;
            if (en_sync) hold <= 1'b0;
        end
    end

    assign pd = !en || (!en_sync && !hold);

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

    assign awake = en_sync && (wake == '0);

    // WAKE COUNT
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wake <= '0;
        end else if (!en_sync || (!released && slept)) begin
            wake <= WAKE_WIDTH'(WAKE_CYCLES - 1);
        end else if (wake != '0) begin
            wake <= wake - 1'b1;
        end
    end

    // TAP SEQUENCER
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state   <= IDLE;
            active  <= 2'd0;
            sel     <= 4'b0001;
            ready_q <= 1'b0;
            settle  <= SETTLE_WIDTH'(SETTLE_CYCLES - 1);
        end else begin
            ready_q <= settled && awake;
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

    // en_sync gates ready too, so a low en takes ready down with the clock stopped.
    assign ready = ready_q && en_sync;

endmodule
