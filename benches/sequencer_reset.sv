// Sequencer reset test

`timescale 10ns/1ps

module sequencer_reset;

    localparam int RESET_CLOCKS = 8;
    localparam int IDLE_CLOCKS = 20;
    localparam int OUTPUT_BITS = 41;
    localparam int REPORT_LIMIT = 10;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [4:0]  expose;
    logic [15:0] selb;
    logic [15:0] rst;
    logic        selbd;
    logic        sample;
    logic        xfer;
    logic        strobe;
    logic        valid;
    logic [3:0]  row;

    int unknown_outputs;
    int samples;
    int reported;

    sequencer core (.*);

    initial clk = 1'b0;
    always #5 clk = ~clk;

    // Count output bits that are X or Z
    task automatic sample_outputs(input string phase);
        logic [OUTPUT_BITS-1:0] bits;
        int unknown;
        bits = {selb, rst, selbd, sample, xfer, strobe, valid, row};
        unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                unknown++;
        if (unknown > 0 && reported < REPORT_LIMIT) begin
            reported++;
            $display("UNKNOWN %s: %0d output bits in selb %b rst %b selbd %b sample %b xfer %b strobe %b valid %b row %b",
                     phase, unknown, selb, rst, selbd, sample, xfer, strobe, valid, row);
        end
        unknown_outputs += unknown;
        samples++;
    endtask

    initial begin
        unknown_outputs = 0;
        samples = 0;
        reported = 0;

        // Power up with every input unknown
        // RST_N is asserted 10 ns after power-up, ahead of the first clock edge, so that the
        // asynchronous reset alone must clear the outputs and no time-zero race can do it.
        rst_n = 1'bx;
        start = 1'bx;
        expose = 'x;
        #1 rst_n = 1'b0;
        #0.5 sample_outputs("before the first clock edge");

        // Hold reset with START and EXPOSE unknown
        repeat (RESET_CLOCKS) begin
            @(posedge clk);
            #0.5 sample_outputs("with RST_N low");
            @(negedge clk);
            sample_outputs("with RST_N low");
        end
        $display("sequencer_reset: %0d samples with RST_N low and START and EXPOSE unknown", samples);

        // Release reset with START low
        start = 1'b0;
        @(negedge clk);
        #2 rst_n = 1'b1;
        #0.5 sample_outputs("as RST_N rose");
        repeat (IDLE_CLOCKS) begin
            @(posedge clk);
            #0.5 sample_outputs("after RST_N rose");
            @(negedge clk);
            sample_outputs("after RST_N rose");
        end
        $display("sequencer_reset: %0d samples of %0d output bits in all", samples, OUTPUT_BITS);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
