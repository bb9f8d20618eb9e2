// Sequencer check around the column model

`timescale 10ns/1ps

module sequencer_check;

    localparam int ROWS = 16;
    localparam int CLOCKS_PER_SLOT = 20;
    localparam int SLOTS_PER_FRAME = 25;
    localparam int CLOCKS_PER_FRAME = CLOCKS_PER_SLOT * SLOTS_PER_FRAME;

    // clocks of a row slot in the timing table
    localparam int HOLD_CLOCK = 8;
    localparam int RESET_CLOCK = 9;
    localparam int STROBE_FIRST = 17;
    localparam int STROBE_LAST = 18;

    // points of the run, in clocks since START
    localparam int SECOND_START = 5 * CLOCKS_PER_SLOT + 11;
    localparam int SECOND_START_CLOCKS = 3;
    localparam int RESET_POINT = 2 * CLOCKS_PER_FRAME + 3 * CLOCKS_PER_SLOT + 12;
    localparam int QUIET_CLOCKS = 100;
    localparam int RESTART_CLOCKS = CLOCKS_PER_FRAME + 2 * CLOCKS_PER_SLOT;
    localparam int TIMEOUT_CLOCKS = 8 * CLOCKS_PER_FRAME;

    localparam real LIGHT_STEP = 100e-12 / (ROWS - 1);
    localparam int REPORT_LIMIT = 20;

    typedef struct packed {
        logic [15:0] selb;
        logic [15:0] rst;
        logic        sample;
        logic        xfer;
        logic        strobe;
        logic        valid;
        logic [3:0]  row;
    } outputs_t;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [15:0] selb;
    logic [15:0] rst;
    logic        sample;
    logic        xfer;
    logic        strobe;
    logic        valid;
    logic [3:0]  row;
    real         iout;
    int          reads;

    int   failures;
    int   checks;
    logic checking;
    logic recording;
    logic started;
    int   count;
    int   selb_edges;
    int   strobe_edges;
    int   rank [ROWS];
    int   row_of_rank [ROWS];
    real  frame_reads [2][ROWS];
    int   taken [2];

    sequencer core (.*);

    column_model model (.*);

    initial clk = 1'b0;
    always #5 clk = ~clk;

    // Report a failure, the first few in full
    task automatic fail(input string text);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %s", text);
    endtask

    function automatic string place(input int clocks);
        return $sformatf("frame %0d slot %0d clock %0d", clocks / CLOCKS_PER_FRAME,
                         clocks % CLOCKS_PER_FRAME / CLOCKS_PER_SLOT, clocks % CLOCKS_PER_SLOT);
    endfunction

    // Expected outputs before START
    function automatic outputs_t reset_state();
        outputs_t state;
        state.selb   = '1;
        state.rst    = '1;
        state.sample = 1'b1;
        state.xfer   = 1'b0;
        state.strobe = 1'b0;
        state.valid  = 1'b0;
        state.row    = '0;
        return state;
    endfunction

    // Expected outputs from the timing table
    function automatic outputs_t table_state(input int clocks);
        outputs_t state;
        int frame, slot, clock;
        frame = clocks / CLOCKS_PER_FRAME;
        slot  = clocks % CLOCKS_PER_FRAME / CLOCKS_PER_SLOT;
        clock = clocks % CLOCKS_PER_SLOT;
        state.selb   = '1;
        state.rst    = '0;
        state.sample = 1'b1;
        state.xfer   = 1'b0;
        state.strobe = 1'b0;
        state.valid  = frame > 0;
        state.row    = '0;
        if (slot < ROWS) begin
            state.selb       = ~(16'd1 << slot);
            state.rst        = clock == RESET_CLOCK ? 16'd1 << slot : '0;
            state.sample     = clock < HOLD_CLOCK;
            state.xfer       = clock >= HOLD_CLOCK;
            state.strobe     = clock >= STROBE_FIRST && clock <= STROBE_LAST;
            state.row        = slot;
        end
        return state;
    endfunction

    // Compare every output with its expected value
    task automatic compare(input outputs_t expected, input string where);
        checks++;
        if (selb !== expected.selb)
            fail($sformatf("%s: selb %b, expected %b", where, selb, expected.selb));
        if (rst !== expected.rst)
            fail($sformatf("%s: rst %b, expected %b", where, rst, expected.rst));
        if (sample !== expected.sample)
            fail($sformatf("%s: sample %b, expected %b", where, sample, expected.sample));
        if (xfer !== expected.xfer)
            fail($sformatf("%s: xfer %b, expected %b", where, xfer, expected.xfer));
        if (strobe !== expected.strobe)
            fail($sformatf("%s: strobe %b, expected %b", where, strobe, expected.strobe));
        if (valid !== expected.valid)
            fail($sformatf("%s: valid %b, expected %b", where, valid, expected.valid));
        if (row !== expected.row)
            fail($sformatf("%s: row %0d, expected %0d", where, row, expected.row));
    endtask

    // Count clocks since START
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            count   <= 0;
        end else if (started) begin
            count <= count + 1;
        end else if (start) begin
            started <= 1'b1;
            count   <= 0;
        end
    end

    // Check the outputs in the middle of every clock
    always @(negedge clk) begin
        if (checking) begin
            if (started)
                compare(table_state(count), place(count));
            else
                compare(reset_state(), "reset state");
        end
    end

    // Check the column's switches on every change
    // The check waits for #0 so that outputs updated on the same edge are all settled.
    always @(sample or xfer or selb) begin
        logic [15:0] selected;
        #0;
        selected = ~selb;
        if (checking && sample === 1'b0 && xfer === 1'b0)
            fail($sformatf("%s: SAMPLE and XFER both open", place(count)));
        if (checking && $countones(selected) > 1)
            fail($sformatf("%s: selb %b selects more than one row", place(count), selb));
    end

    // Count select and strobe activity
    always @(selb) selb_edges++;
    always @(strobe) strobe_edges++;

    // Take each read once the model has made it
    always @(negedge strobe) begin
        #1;
        if (recording && started && count / CLOCKS_PER_FRAME < 2) begin
            int frame, slot;
            frame = count / CLOCKS_PER_FRAME;
            slot  = count % CLOCKS_PER_FRAME / CLOCKS_PER_SLOT;
            if (slot >= ROWS)
                fail($sformatf("strobe fell in idle slot %0d of frame %0d", slot, frame));
            else begin
                frame_reads[frame][slot] = iout;
                taken[frame]++;
                if (valid !== (frame > 0))
                    fail($sformatf("read of row %0d in frame %0d has valid %b", slot, frame, valid));
            end
        end
    end

    // Wait for a clock count since START
    task automatic wait_clocks(input int clocks);
        while (!(started === 1'b1 && count >= clocks))
            @(negedge clk);
    endtask

    // Run the sequence
    initial begin
        failures = 0;
        checks = 0;
        checking = 1'b0;
        recording = 1'b0;
        selb_edges = 0;
        strobe_edges = 0;
        taken[0] = 0;
        taken[1] = 0;
        rst_n = 1'b0;
        start = 1'b0;

        // Scatter the light levels over the rows
        for (int k = 0; k < ROWS; k++) begin
            rank[k] = 7 * k % ROWS;
            row_of_rank[rank[k]] = k;
        end
        repeat (3) @(posedge clk);
        for (int k = 0; k < ROWS; k++)
            model.set_light(k, rank[k] * LIGHT_STEP);

        // Release reset and hold START low
        @(negedge clk);
        checking = 1'b1;
        #2 rst_n = 1'b1;
        repeat (10) @(negedge clk);
        $display("sequencer_check: reset state held for 10 clocks after RST_N rose");

        // Start frame 0
        start = 1'b1;
        recording = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // Send a second START in mid-row
        wait_clocks(SECOND_START);
        start = 1'b1;
        repeat (SECOND_START_CLOCKS) @(negedge clk);
        start = 1'b0;
        $display("sequencer_check: second START sent at %s for %0d clocks", place(SECOND_START),
                 SECOND_START_CLOCKS);

        // Check the reads of frames 0 and 1
        wait_clocks(2 * CLOCKS_PER_FRAME);
        recording = 1'b0;
        $display("sequencer_check: frames 0 and 1 checked at every clock");
        if (reads != 2 * ROWS)
            fail($sformatf("the model made %0d reads in frames 0 and 1, expected %0d", reads, 2 * ROWS));
        if (taken[0] != ROWS || taken[1] != ROWS)
            fail($sformatf("frames 0 and 1 gave %0d and %0d reads, expected %0d each", taken[0], taken[1], ROWS));
        for (int r = 0; r < ROWS; r++)
            $display("sequencer_check: frame 1 row %2d at %5.1f pA reads %.6e A", row_of_rank[r],
                     r * LIGHT_STEP * 1e12, frame_reads[1][row_of_rank[r]]);
        for (int r = 1; r < ROWS; r++)
            if (!(frame_reads[1][row_of_rank[r]] > frame_reads[1][row_of_rank[r - 1]]))
                fail($sformatf("frame 1 read of row %0d at %.1f pA is not above row %0d at %.1f pA",
                               row_of_rank[r], r * LIGHT_STEP * 1e12, row_of_rank[r - 1],
                               (r - 1) * LIGHT_STEP * 1e12));

        // Assert RST_N between clock edges in mid-row
        wait_clocks(RESET_POINT);
        #2.3 rst_n = 1'b0;
        #0.1 compare(reset_state(), $sformatf("1 ns after RST_N fell in %s", place(RESET_POINT)));
        $display("sequencer_check: RST_N asserted in %s", place(RESET_POINT));

        // Stay in the reset state with START low
        begin
            int selb_before, strobe_before, reads_before;
            selb_before = selb_edges;
            strobe_before = strobe_edges;
            reads_before = reads;
            repeat (5) @(negedge clk);
            #2 rst_n = 1'b1;
            repeat (QUIET_CLOCKS) @(negedge clk);
            if (selb_edges != selb_before || strobe_edges != strobe_before || reads != reads_before)
                fail($sformatf("%0d selb changes, %0d strobe changes and %0d reads after RST_N fell",
                               selb_edges - selb_before, strobe_edges - strobe_before, reads - reads_before));
            $display("sequencer_check: no select or strobe activity for %0d clocks after RST_N rose",
                     QUIET_CLOCKS);
        end

        // Start again from frame 0
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_clocks(RESTART_CLOCKS);
        $display("sequencer_check: restart checked to %s", place(RESTART_CLOCKS));

        checking = 1'b0;
        if (checks < 3 * CLOCKS_PER_FRAME + QUIET_CLOCKS)
            fail($sformatf("only %0d clocks were checked", checks));
        $display("sequencer_check: %0d clocks checked", checks);
        if (failures > REPORT_LIMIT)
            $display("sequencer_check: %0d more failures not listed", failures - REPORT_LIMIT);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that does not finish
    initial begin
        repeat (TIMEOUT_CLOCKS) @(posedge clk);
        $fatal(1, "sequencer_check: the sequence did not finish");
    end

endmodule
