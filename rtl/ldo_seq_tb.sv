`timescale 1ns / 1ps

module ldo_seq_tb;

    localparam real CLOCK_PERIOD = 31.25;
    localparam real SETTLE = 8.0;

    // ready rises on this rising edge after pd or reset_n is released
    localparam int SYNC_STAGES = 2;
    localparam int SAMPLE_STAGES = 1;
    localparam int COUNT_LENGTH = 16;
    localparam int LATENCY = SYNC_STAGES + SAMPLE_STAGES + COUNT_LENGTH;
    localparam int EDGE_LIMIT = LATENCY + 20;

    // reference bypass window, as in the RTL
    localparam int START_CYCLES = 64;
    localparam int FAST_CYCLES = 64;
    localparam int FAST_RISE = SYNC_STAGES + START_CYCLES;
    localparam int FAST_FALL = FAST_RISE + FAST_CYCLES;
    localparam int REFERENCE_LATENCY = FAST_FALL + COUNT_LENGTH;
    localparam int NEVER = -1;

    logic clk = 1'b0;
    logic clock_enable = 1'b1;
    logic reset_n = 1'b0;
    logic pd = 1'b0;
    logic pgood = 1'b0;
    logic refsel = 1'b0;
    wire  ready;
    wire  ref_sel;
    wire  ref_fast;

    int failures = 0;
    bit reset_seen = 1'b0;

    ldo_seq dut (
        .clk(clk),
        .reset_n(reset_n),
        .pd(pd),
        .pgood(pgood),
        .refsel(refsel),
        .ready(ready),
        .ref_sel(ref_sel),
        .ref_fast(ref_fast)
    );

    always #(CLOCK_PERIOD / 2.0) if (clock_enable) clk = ~clk;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0.1f ns: %s (ready = %b)", $realtime, what, ready);
        end
    endtask

    // no unknown output once reset has been applied
    always @(ready) begin
        if (reset_seen && (ready !== 1'b0) && (ready !== 1'b1)) begin
            failures++;
            $display("FAIL %0.1f ns: ready is %b after reset", $realtime, ready);
        end
    end

    always @(ref_sel or ref_fast) begin
        if (reset_seen && ($isunknown(ref_sel) || $isunknown(ref_fast))) begin
            failures++;
            $display("FAIL %0.1f ns: ref_sel %b, ref_fast %b after reset", $realtime, ref_sel, ref_fast);
        end
    end

    task automatic next_edge();
        @(posedge clk);
        #(SETTLE);
    endtask

    task automatic between_edges();
        @(negedge clk);
    endtask

    // counts rising edges from now until ready is seen high
    task automatic edges_to_ready(output int edge_count);
        edge_count = 0;
        while (edge_count < EDGE_LIMIT) begin
            next_edge();
            edge_count++;
            if (ready === 1'b1)
                return;
        end
        edge_count = -1;
    endtask

    task automatic wake_from_pd(input string what);
        int edge_count;
        between_edges();
        pd = 1'b0;
        edges_to_ready(edge_count);
        check(edge_count == LATENCY,
              $sformatf("%s: ready at edge %0d, expected %0d", what, edge_count, LATENCY));
    endtask

    // Steps edge_count edges from a release just made and checks ready,
    // ref_fast and ref_sel after each one against the expected edges. pgood
    // and refsel can be changed between edges; each signal's first mismatch
    // is counted.
    task automatic check_wake(input string what, input bit selected, input int ready_edge,
                              input int edge_count, input int pgood_fall_edge = NEVER,
                              input int pgood_rise_edge = NEVER, input int refsel_edge = NEVER);
        bit ready_wrong = 1'b0;
        bit fast_wrong = 1'b0;
        bit select_wrong = 1'b0;

        for (int edge_index = 1; edge_index <= edge_count; edge_index++) begin
            logic ready_expected;
            logic fast_expected;

            next_edge();
            ready_expected = (edge_index >= ready_edge);
            fast_expected = selected && (edge_index >= FAST_RISE) && (edge_index < FAST_FALL);
            if (!ready_wrong && ready !== ready_expected) begin
                ready_wrong = 1'b1;
                check(1'b0, $sformatf("%s: ready %b at edge %0d, expected %b from edge %0d",
                                      what, ready, edge_index, ready_expected, ready_edge));
            end
            if (!fast_wrong && ref_fast !== fast_expected) begin
                fast_wrong = 1'b1;
                check(1'b0, $sformatf("%s: ref_fast %b at edge %0d, expected %b", what,
                                      ref_fast, edge_index, fast_expected));
            end
            if (!select_wrong && ref_sel !== selected) begin
                select_wrong = 1'b1;
                check(1'b0, $sformatf("%s: ref_sel %b at edge %0d, expected %b", what,
                                      ref_sel, edge_index, selected));
            end

            between_edges();
            if (edge_index == pgood_fall_edge)
                pgood = 1'b0;
            if (edge_index == pgood_rise_edge)
                pgood = 1'b1;
            if (edge_index == refsel_edge)
                refsel = ~refsel;
        end
    endtask

    // enters power-down, takes REFSEL with the clock stopped and wakes
    task automatic wake_with_refsel(input bit selected, input string what);
        between_edges();
        clock_enable = 1'b0;
        pd = 1'b1;
        #3.0;
        check(ready === 1'b0 && ref_fast === 1'b0, {what, ": pd did not clear ready and ref_fast"});
        refsel = ~selected;
        #5.0;
        check(ref_sel === ~selected, {what, ": ref_sel does not follow refsel in power-down"});
        refsel = selected;
        #5.0;
        check(ref_sel === selected, {what, ": ref_sel does not follow refsel in power-down"});
        clock_enable = 1'b1;
        repeat (3) next_edge();
        check(ref_sel === selected && ready === 1'b0 && ref_fast === 1'b0,
              {what, ": outputs moved in power-down with the clock running"});
        between_edges();
        pd = 1'b0;
    endtask

    initial begin
        int edge_count;

        // reset
        repeat (3) next_edge();
        reset_seen = 1'b1;
        check(ready === 1'b0, "reset: ready not low and known");
        check(ref_sel === 1'b0 && ref_fast === 1'b0, "reset: ref_sel or ref_fast not low and known");
        pd = 1'b1;
        between_edges();
        reset_n = 1'b1;
        repeat (3) next_edge();
        check(ready === 1'b0, "reset: ready not low in power-down");

        // nominal wake
        pgood = 1'b1;
        wake_from_pd("nominal wake");

        // low pgood sample restarts the count
        between_edges();
        pd = 1'b1;
        between_edges();
        pd = 1'b0;
        repeat (10) next_edge();
        between_edges();
        pgood = 1'b0;
        next_edge();
        between_edges();
        pgood = 1'b1;
        edges_to_ready(edge_count);
        check(edge_count == SAMPLE_STAGES + COUNT_LENGTH,
              $sformatf("pgood restart: ready %0d edges after the low sample, expected %0d",
                        edge_count, SAMPLE_STAGES + COUNT_LENGTH));

        // pgood dip after ready
        between_edges();
        pgood = 1'b0;
        repeat (5) begin
            next_edge();
            check(ready === 1'b1, "pgood dip: ready dropped");
        end
        between_edges();
        pgood = 1'b1;
        next_edge();
        check(ready === 1'b1, "pgood dip: ready not held after recovery");

        // pd pulse shorter than a clock
        between_edges();
        #2.0;
        pd = 1'b1;
        #3.0;
        check(ready === 1'b0, "short pd: ready not cleared during the pulse");
        pd = 1'b0;
        #2.0;
        check(ready === 1'b0, "short pd: ready not cleared after the pulse");
        edges_to_ready(edge_count);
        check(edge_count == LATENCY,
              $sformatf("short pd: ready at edge %0d after the pulse, expected %0d",
                        edge_count, LATENCY));

        // clock stopped during power-down
        between_edges();
        clock_enable = 1'b0;
        #100.0;
        pd = 1'b1;
        #3.0;
        check(ready === 1'b0, "stopped clock: pd did not clear ready");
        #200.0;
        check(ready === 1'b0, "stopped clock: ready not held low");
        pd = 1'b0;
        #200.0;
        check(ready === 1'b0, "stopped clock: ready rose without a clock");
        clock_enable = 1'b1;
        edges_to_ready(edge_count);
        check(edge_count == LATENCY,
              $sformatf("stopped clock: ready at edge %0d after restart, expected %0d",
                        edge_count, LATENCY));

        // reset_n
        between_edges();
        #4.0;
        reset_n = 1'b0;
        #3.0;
        check(ready === 1'b0, "reset_n: ready not cleared at once");
        repeat (3) begin
            next_edge();
            check(ready === 1'b0, "reset_n: ready not held low");
        end
        between_edges();
        reset_n = 1'b1;
        edges_to_ready(edge_count);
        check(edge_count == LATENCY,
              $sformatf("reset_n: ready at edge %0d after release, expected %0d",
                        edge_count, LATENCY));

        // refsel low, every edge of a wake
        wake_with_refsel(1'b0, "direct wake");
        check_wake("direct wake", 1'b0, LATENCY, REFERENCE_LATENCY + 40);

        // refsel raised while running changes nothing
        wake_with_refsel(1'b0, "refsel raised");
        check_wake("refsel raised", 1'b0, LATENCY, REFERENCE_LATENCY + 4,
                   .refsel_edge(1));

        // window, then 16 samples, and nothing moves as the count wraps after ready
        wake_with_refsel(1'b1, "reference wake");
        check_wake("reference wake", 1'b1, REFERENCE_LATENCY, REFERENCE_LATENCY + 40);

        // refsel dropped during the window changes nothing
        wake_with_refsel(1'b1, "refsel dropped");
        check_wake("refsel dropped", 1'b1, REFERENCE_LATENCY, REFERENCE_LATENCY + 4,
                   .refsel_edge(FAST_RISE + 5));

        // pgood samples in the window are not counted, so a dip there is
        // ignored up to the last sample before the window ends
        wake_with_refsel(1'b1, "pgood dip in the window");
        check_wake("pgood dip in the window", 1'b1, REFERENCE_LATENCY, REFERENCE_LATENCY + 4,
                   .pgood_fall_edge(FAST_FALL - 3), .pgood_rise_edge(FAST_FALL - 1));

        // the sample on the edge that ends the window is the first counted
        wake_with_refsel(1'b1, "pgood dip at the window end");
        check_wake("pgood dip at the window end", 1'b1, FAST_FALL + SAMPLE_STAGES + COUNT_LENGTH,
                   REFERENCE_LATENCY + 8,
                   .pgood_fall_edge(FAST_FALL - 2), .pgood_rise_edge(FAST_FALL));

        // a low sample after the window restarts the count
        wake_with_refsel(1'b1, "pgood dip after the window");
        check_wake("pgood dip after the window", 1'b1, FAST_FALL + 6 + SAMPLE_STAGES + COUNT_LENGTH,
                   REFERENCE_LATENCY + 12,
                   .pgood_fall_edge(FAST_FALL + 5), .pgood_rise_edge(FAST_FALL + 6));

        // pgood late: qualification after the window
        pgood = 1'b0;
        wake_with_refsel(1'b1, "pgood late");
        check_wake("pgood late", 1'b1, REFERENCE_LATENCY + 10 + SAMPLE_STAGES + COUNT_LENGTH,
                   REFERENCE_LATENCY + 10 + SAMPLE_STAGES + COUNT_LENGTH + 4,
                   .pgood_rise_edge(REFERENCE_LATENCY + 10));

        // pd in the window clears ref_fast without the clock
        wake_with_refsel(1'b1, "pd in the window");
        repeat (FAST_RISE + 1) next_edge();
        check(ref_fast === 1'b1, "pd in the window: ref_fast not high");
        between_edges();
        clock_enable = 1'b0;
        #100.0;
        pd = 1'b1;
        #3.0;
        check(ref_fast === 1'b0 && ready === 1'b0, "pd in the window: ref_fast or ready not cleared");
        check(ref_sel === 1'b1, "pd in the window: ref_sel lost");
        clock_enable = 1'b1;

        // reset_n opens the latch too, for a power-up with pd held low
        next_edge();
        between_edges();
        pd = 1'b0;
        reset_n = 1'b0;
        refsel = 1'b0;
        #5.0;
        check(ref_sel === 1'b0, "reset_n: ref_sel does not follow refsel");
        refsel = 1'b1;
        #5.0;
        check(ref_sel === 1'b1, "reset_n: ref_sel does not follow refsel");
        repeat (3) next_edge();
        between_edges();
        reset_n = 1'b1;
        check_wake("reset_n reference wake", 1'b1, REFERENCE_LATENCY, REFERENCE_LATENCY + 4);

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #200000.0;
        failures++;
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
