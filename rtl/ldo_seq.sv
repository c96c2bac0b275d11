// Power-up sequencer of bedrock-rail. Power-down (pd) and reset_n clear every
// flop at once without the clock, and their release is passed through a
// two-flop synchroniser. Once running, pgood is sampled through one flop and
// ready is raised after 16 consecutive high samples, with any low sample
// restarting the count. Ready then holds until pd or reset_n, so a pgood dip
// during a load transient never drops it.
module ldo_seq (
    input  logic clk,
    input  logic reset_n,
    input  logic pd,
    input  logic pgood,
    output logic ready
);

    localparam int unsigned COUNT_TARGET = 16;

    logic       clear_n;
    logic [1:0] release_sync;
    logic       running;
    logic       pgood_sample;
    logic [3:0] count;

    assign clear_n = reset_n & ~pd;
    assign running = release_sync[1];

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

    // qualification count and ready
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            if (!pgood_sample)
                count <= '0;
            else if (count == 4'(COUNT_TARGET - 1))
                ready <= 1'b1;
            else
                count <= count + 4'd1;
        end
    end

endmodule
