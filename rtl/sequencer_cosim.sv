// Sequencer wrapper for d_cosim

`timescale 10ns/10ns

module sequencer_cosim (
    input  logic [6:0]  control,
    output logic [31:0] row_drive,
    output logic [8:0]  column_drive
);

    logic        clk;
    logic [15:0] selb;
    logic [15:0] rst;
    logic        selbd;
    logic        sample;
    logic        xfer;
    logic        strobe;
    logic        valid;
    logic [3:0]  row;

    // Generate the 10 MHz clock
    // The d_cosim shim reports an error when SPICE steps back by more than one time unit,
    // which a rejected analog step can do, so the unit is 10 ns rather than 1 ns.
    initial clk = 1'b0;
    always #5 clk = ~clk;

    sequencer core (
        .clk    (clk),
        .rst_n  (control[6]),
        .start  (control[5]),
        .expose (control[4:0]),
        .selb   (selb),
        .rst    (rst),
        .selbd  (selbd),
        .sample (sample),
        .xfer   (xfer),
        .strobe (strobe),
        .valid  (valid),
        .row    (row)
    );

    // Pack outputs
    // The Icarus shim of d_cosim handles at most 32 bits a port and hangs on a wider one, so the outputs are split in two.
    // SELB, RST and SAMPLE leave inverted and are inverted back by the kit's inverters. Every d_cosim output is
    // low at the operating point, which then reads as the reset state: all rows deselected and in reset, SAMPLE
    // closed, and the dummy selected, which needs no inverter because SELBD is low in that state.
    assign row_drive    = {~selb, ~rst};
    assign column_drive = {~sample, xfer, strobe, valid, selbd, row};

endmodule
