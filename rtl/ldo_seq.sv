// Power-up sequencer of bedrock-rail. Power-down (pd) and reset_n clear every
// flop at once without the clock, and their release is passed through a
// two-flop synchroniser. With the on-chip reference selected, one counter
// first times the filter bypass window (ref_fast is its bit 6, high from 64 to
// 128 clocks after the synchroniser lets it run) and then, as in the direct
// mode from the start, counts consecutive high pgood samples in its low four
// bits. Ready rises at the 16th and holds until pd or reset_n, so a pgood dip
// during a load transient never drops it.
module ldo_seq (
    input  logic clk,
    input  logic reset_n,
    input  logic pd,
    input  logic pgood,
    input  logic refsel,
    output logic ready,
    output logic ref_sel,
    output logic ref_fast
);

    localparam int unsigned COUNT_TARGET = 16;
    localparam int unsigned COUNT_WIDTH = $clog2(COUNT_TARGET);

    // bypass window
    // ref_fast is one bit of a plain up-counter and the next bit marks the
    // window done, so START_CYCLES and FAST_CYCLES must be the same power of
    // two, at least COUNT_TARGET.
    localparam int unsigned START_CYCLES = 64;
    localparam int unsigned FAST_CYCLES = 64;
    localparam int unsigned FAST_BIT = $clog2(START_CYCLES);
    localparam int unsigned DONE_BIT = $clog2(START_CYCLES + FAST_CYCLES);

    logic                   clear_n;
    logic [1:0]             release_sync;
    logic                   running;
    logic                   pgood_sample;
    logic [DONE_BIT:0]      timer;
    logic [COUNT_WIDTH-1:0] count;
    logic                   window_open;
    logic                   step;
    logic                   count_full;

    assign clear_n = reset_n & ~pd;
    assign running = release_sync[1];

    // REFSEL latch
    // It is open whenever the flops are cleared, so REFSEL is taken in
    // power-down with the clock stopped and a change while running waits for
    // the next power-down or reset.
    always_latch begin
        if (!clear_n)
            ref_sel <= refsel;
    end

    // reset release synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // pgood sampling
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            pgood_sample <= 1'b0;
        else
            pgood_sample <= running & pgood;
    end

    // window timer and qualification count
    // While the window is open, every clock once running steps the whole
    // timer. Once it is done, or with ref_sel low, the upper bits hold and
    // the low bits count high pgood samples, restarting from zero on a low
    // one. pgood_sample is never high before running, so one OR gives both
    // kinds of step. A missing step also clears the low bits in the window,
    // which is harmless because it only happens before running, with the
    // timer still at zero.
    assign count = timer[COUNT_WIDTH-1:0];
    assign window_open = ref_sel & ~timer[DONE_BIT];
    assign step = pgood_sample | (window_open & running);
    assign count_full = step & (count == COUNT_WIDTH'(COUNT_TARGET - 1));
    assign ref_fast = timer[FAST_BIT];

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            timer <= '0;
        end else begin
            timer[COUNT_WIDTH-1:0] <= step ? count + 1'b1 : '0;
            if (window_open && count_full)
                timer[DONE_BIT:COUNT_WIDTH] <= timer[DONE_BIT:COUNT_WIDTH] + 1'b1;
        end
    end

    // ready
    // It is a flop rather than a decode of the timer, because the latch
    // opening at pd could otherwise pulse it high.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            ready <= 1'b0;
        else if (count_full && !window_open)
            ready <= 1'b1;
    end

endmodule
