// Pixel row sequencer

`timescale 10ns/10ns

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  expose,
    output logic [15:0] selb,
    output logic [15:0] rst,
    output logic        selbd,
    output logic        sample,
    output logic        xfer,
    output logic        strobe,
    output logic        valid,
    output logic [3:0]  row
);

    localparam logic [4:0] LAST_CLOCK    = 5'd19;
    localparam logic [4:0] LAST_SLOT     = 5'd25;
    localparam logic [4:0] SLOTS         = 5'd26;
    localparam logic [4:0] ROWS          = 5'd16;
    localparam logic [4:0] WHOLE_FRAME   = 5'd25;
    localparam logic [4:0] HOLD_CLOCK    = 5'd8;
    localparam logic [4:0] RESET_CLOCK   = 5'd9;
    localparam logic [4:0] RELEASE_CLOCK = 5'd12;

    logic       running;
    logic       first_frame;
    logic [4:0] cycle;
    logic [4:0] slot;
    logic [4:0] exposure;
    logic [4:0] last_exposure;

    logic [4:0]  next_cycle;
    logic [4:0]  next_slot;
    logic        next_first_frame;
    logic        frame_start;
    logic [4:0]  setting;
    logic [4:0]  next_exposure;
    logic [4:0]  next_last_exposure;
    logic        reading;
    logic [3:0]  next_row;
    logic [5:0]  shutter_sum;
    logic [4:0]  shutter_target;
    logic [15:0] shutter_rows;
    logic [15:0] selected_rows;
    logic [15:0] released_rows;
    logic        shuttered;
    logic [4:0]  carried;
    logic        next_valid;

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

    // Take EXPOSE at START and at each frame start
    // Zero and every code from 25 up integrate over the whole frame.
    assign frame_start = !running || (cycle == LAST_CLOCK && slot == LAST_SLOT);
    assign setting     = (expose == 5'd0 || expose > WHOLE_FRAME) ? WHOLE_FRAME : expose;
    assign next_exposure      = frame_start ? setting : exposure;
    assign next_last_exposure = frame_start ? exposure : last_exposure;

    // Decode the shutter row of this slot
    // Shutters act only at clocks 9 and 12, so the registered slot and setting serve.
    assign shutter_sum    = {1'b0, slot} + {1'b0, exposure};
    assign shutter_target = shutter_sum >= {1'b0, SLOTS} ? 5'(shutter_sum - {1'b0, SLOTS}) : shutter_sum[4:0];
    assign shutter_rows   = (exposure != WHOLE_FRAME && shutter_target < ROWS)
                          ? 16'd1 << shutter_target[3:0] : '0;

    // Decode the selected row, which enters its held reset, and the row that leaves it
    assign selected_rows = reading ? 16'd1 << next_row : '0;
    assign released_rows = (next_slot != 5'd0 && next_slot <= ROWS) ? 16'd1 << 4'(next_slot - 5'd1) : '0;

    // Judge the coming read
    // VALID needs the row's last release exactly E slots back. A row at or past E had its shutter
    // earlier in this frame. Any other row was last released in the previous frame, by its shutter
    // there if it had one, else by its held release 25 slots back. Frame 0 has no previous frame.
    assign shuttered  = next_exposure != WHOLE_FRAME && {1'b0, next_row} >= next_exposure;
    assign carried    = (next_last_exposure != WHOLE_FRAME && {1'b0, next_row} < next_last_exposure)
                      ? next_last_exposure : WHOLE_FRAME;
    assign next_valid = reading && (shuttered || (!next_first_frame && carried == next_exposure));

    // Register state and decoded outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running       <= 1'b0;
            first_frame   <= 1'b1;
            cycle         <= '0;
            slot          <= '0;
            exposure      <= WHOLE_FRAME;
            last_exposure <= WHOLE_FRAME;
            selb          <= '1;
            rst           <= '1;
            selbd         <= 1'b0;
            sample        <= 1'b1;
            xfer          <= 1'b0;
            strobe        <= 1'b0;
            valid         <= 1'b0;
            row           <= '0;
        end else if (running || start) begin
            running       <= 1'b1;
            first_frame   <= next_first_frame;
            cycle         <= next_cycle;
            slot          <= next_slot;
            exposure      <= next_exposure;
            last_exposure <= next_last_exposure;

            selb  <= ~selected_rows;
            selbd <= reading;

            // Set and release resets
            // RST changes only where clocks 9 and 12 start, so every row stays in reset after START
            // until its first scheduled release.
            if (next_cycle == RESET_CLOCK)
                rst <= rst | selected_rows | shutter_rows;
            else if (next_cycle == RELEASE_CLOCK)
                rst <= rst & ~(released_rows | shutter_rows);

            // sample falls on the edge where xfer rises (start of clock 8), so COL always has SAMPLE or XFER closed
            sample <= !reading || next_cycle < HOLD_CLOCK;
            xfer   <= reading && next_cycle >= HOLD_CLOCK;
            strobe <= reading && (next_cycle == 5'd17 || next_cycle == 5'd18);
            valid  <= next_valid;
            // Show row 0 through the idle slots, as the next row to be read
            row    <= reading ? next_row : 4'd0;
        end
    end

endmodule
