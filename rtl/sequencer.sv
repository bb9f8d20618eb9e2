// Pixel row sequencer

`timescale 10ns/10ns

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic [15:0] selb,
    output logic [15:0] rst,
    output logic        sample,
    output logic        xfer,
    output logic        strobe,
    output logic        valid,
    output logic [3:0]  row
);

    localparam logic [4:0] LAST_CLOCK = 5'd19;
    localparam logic [4:0] LAST_SLOT  = 5'd24;
    localparam logic [4:0] ROWS       = 5'd16;

    logic       running;
    logic       first_frame;
    logic [4:0] cycle;
    logic [4:0] slot;

    logic [4:0] next_cycle;
    logic [4:0] next_slot;
    logic       next_first_frame;
    logic       reading;
    logic [3:0] next_row;

    // Advance clock-in-slot, slot and frame
    always_comb begin
        next_cycle       = cycle;
        next_slot        = slot;
        next_first_frame = first_frame;
        if (!running) begin
            next_cycle = '0;
            next_slot  = '0;
        end else if (cycle == LAST_CLOCK) begin
            next_cycle = '0;
            if (slot == LAST_SLOT) begin
                next_slot        = '0;
                next_first_frame = 1'b0;
            end else begin
                next_slot = slot + 5'd1;
            end
        end else begin
            next_cycle = cycle + 5'd1;
        end
    end

    assign reading  = next_slot < ROWS;
    assign next_row = next_slot[3:0];

    // Register state and decoded outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= 1'b0;
            first_frame <= 1'b1;
            cycle       <= '0;
            slot        <= '0;
            selb        <= '1;
            rst         <= '1;
            sample      <= 1'b1;
            xfer        <= 1'b0;
            strobe      <= 1'b0;
            valid       <= 1'b0;
            row         <= '0;
        end else if (running || start) begin
            running     <= 1'b1;
            first_frame <= next_first_frame;
            cycle       <= next_cycle;
            slot        <= next_slot;

            selb <= '1;
            rst  <= '0;
            if (reading) begin
                selb[next_row] <= 1'b0;
                rst[next_row]  <= next_cycle == 5'd9;
            end

            // sample falls on the edge where xfer rises (start of clock 8), so COL always has SAMPLE or XFER closed
            sample <= !reading || next_cycle < 5'd8;
            xfer   <= reading && next_cycle >= 5'd8;
            strobe <= reading && (next_cycle == 5'd17 || next_cycle == 5'd18);
            valid  <= !next_first_frame;
            // Show row 0 through the idle slots, as the next row to be read
            row    <= reading ? next_row : 4'd0;
        end
    end

endmodule
