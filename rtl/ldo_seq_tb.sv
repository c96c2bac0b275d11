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

    logic clk = 1'b0;
    logic clock_enable = 1'b1;
    logic reset_n = 1'b0;
    logic pd = 1'b0;
    logic pgood = 1'b0;
    wire  ready;

    int failures = 0;
    bit reset_seen = 1'b0;

    ldo_seq dut (
        .clk(clk),
        .reset_n(reset_n),
        .pd(pd),
        .pgood(pgood),
        .ready(ready)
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

    initial begin
        int edge_count;

        // reset
        repeat (3) next_edge();
        reset_seen = 1'b1;
        check(ready === 1'b0, "reset: ready not low and known");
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

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #100000.0;
        failures++;
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
