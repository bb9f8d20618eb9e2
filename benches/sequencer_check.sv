// Sequencer check around the column model

`timescale 10ns/1ps

module sequencer_check;

    localparam int ROWS = 16;
    localparam int CLOCKS_PER_SLOT = 20;
    localparam int SLOTS_PER_FRAME = 26;
    localparam int CLOCKS_PER_FRAME = CLOCKS_PER_SLOT * SLOTS_PER_FRAME;
    localparam int WHOLE_FRAME = 25;
    localparam int CODES = 32;
    localparam real CLOCK_PERIOD = 10.0;

    // clocks of a row slot in the timing table
    localparam int HOLD_CLOCK = 8;
    localparam int RESET_CLOCK = 9;
    localparam int RELEASE_CLOCK = 12;
    localparam int STROBE_FIRST = 17;
    localparam int STROBE_LAST = 18;

    // points of the light run, in clocks since START
    localparam int SECOND_START = 5 * CLOCKS_PER_SLOT + 11;
    localparam int SECOND_START_CLOCKS = 3;

    // frames of the run that changes EXPOSE, and its stray codes
    localparam int CHANGE_FRAMES = 10;
    localparam int STRAY_CODE_A = 7;
    localparam int STRAY_CODE_B = 13;

    // START and RST_N during shutters of the changing run (frame 2 at E = 10, frame 9 at E = 5)
    localparam int SHUTTER_START = 2 * CLOCKS_PER_FRAME + 3 * CLOCKS_PER_SLOT + 10;
    localparam int SHUTTER_START_ROW = 13;
    localparam int SHUTTER_START_CLOCKS = 2;
    localparam int SHUTTER_RESET = 9 * CLOCKS_PER_FRAME + 6 * CLOCKS_PER_SLOT + 10;
    localparam int SHUTTER_RESET_ROW = 11;

    localparam int QUIET_CLOCKS = 100;
    localparam int RESTART_CLOCKS = CLOCKS_PER_FRAME + 2 * CLOCKS_PER_SLOT;
    localparam int TIMEOUT_CLOCKS = 120 * CLOCKS_PER_FRAME;

    localparam real LIGHT_STEP = 100e-12 / (ROWS - 1);
    localparam int REPORT_LIMIT = 20;
    localparam int FRAMES_KEPT = 16;

    typedef struct packed {
        logic [15:0] selb;
        logic [15:0] rst;
        logic        selbd;
        logic        sample;
        logic        xfer;
        logic        strobe;
        logic        valid;
        logic [3:0]  row;
    } outputs_t;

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
    real         iout;
    int          reads;

    // schedule kept from the inputs alone
    logic started;
    int   count;
    int   setting;
    int   last_release [ROWS];

    int   failures;
    int   checks;
    logic checking;
    logic recording;
    int   selb_edges;
    int   strobe_edges;
    int   rank [ROWS];
    int   row_of_rank [ROWS];
    real  frame_reads [2][ROWS];
    int   taken [2];
    int   valid_reads [FRAMES_KEPT];
    int   change_codes [CHANGE_FRAMES];
    int   change_valid [CHANGE_FRAMES - 1];

    // edges seen on the outputs
    real  last_rise;
    real  last_reset;
    real  selection_change;
    real  rst_fall_time [ROWS];
    logic rst_fell [ROWS];
    int   releases;
    int   exposures;
    int   full_exposures;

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

    function automatic int effective(input logic [4:0] code);
        return (code == 0 || code > WHOLE_FRAME) ? WHOLE_FRAME : int'(code);
    endfunction

    // Slot of a row's shutter, or -1 at a whole-frame setting
    function automatic int shutter_slot(input int r, input int exposure);
        if (exposure >= WHOLE_FRAME)
            return -1;
        return (r - exposure + SLOTS_PER_FRAME) % SLOTS_PER_FRAME;
    endfunction

    // Follow the schedule from RST_N, START and EXPOSE
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started = 1'b0;
            count = 0;
            for (int r = 0; r < ROWS; r++)
                rst_fall_time[r] = -1.0;
        end else if (started) begin
            count = count + 1;
            if (count % CLOCKS_PER_FRAME == 0)
                setting = effective(expose);

            // Note the releases at the start of clock 12
            if (count % CLOCKS_PER_SLOT == RELEASE_CLOCK) begin
                int slot;
                slot = count % CLOCKS_PER_FRAME / CLOCKS_PER_SLOT;
                for (int r = 0; r < ROWS; r++)
                    if (slot == r + 1 || slot == shutter_slot(r, setting))
                        last_release[r] = count / CLOCKS_PER_SLOT;
            end
        end else if (start === 1'b1) begin
            started = 1'b1;
            count = 0;
            setting = effective(expose);
            for (int r = 0; r < ROWS; r++) begin
                last_release[r] = -1;
                rst_fall_time[r] = -1.0;
            end
        end
    end

    // Expected outputs before START
    function automatic outputs_t reset_state();
        outputs_t state;
        state.selb   = '1;
        state.rst    = '1;
        state.selbd  = 1'b0;
        state.sample = 1'b1;
        state.xfer   = 1'b0;
        state.strobe = 1'b0;
        state.valid  = 1'b0;
        state.row    = '0;
        return state;
    endfunction

    // Expected outputs from the timing table
    function automatic outputs_t table_state();
        outputs_t state;
        logic [15:0] resets;
        int slot, clock, gap;
        slot  = count % CLOCKS_PER_FRAME / CLOCKS_PER_SLOT;
        clock = count % CLOCKS_PER_SLOT;
        state = reset_state();

        // Keep a row in reset from START to its first release, and through its held and shutter resets
        for (int r = 0; r < ROWS; r++)
            resets[r] = last_release[r] < 0
                || (slot == r && clock >= RESET_CLOCK)
                || (slot == r + 1 && clock < RELEASE_CLOCK)
                || (slot == shutter_slot(r, setting) && clock >= RESET_CLOCK && clock < RELEASE_CLOCK);
        state.rst = resets;

        if (slot < ROWS) begin
            state.selb   = ~(16'd1 << slot);
            state.selbd  = 1'b1;
            state.sample = clock < HOLD_CLOCK;
            state.xfer   = clock >= HOLD_CLOCK;
            state.strobe = clock >= STROBE_FIRST && clock <= STROBE_LAST;
            state.row    = slot;
            gap = (count / CLOCKS_PER_SLOT - last_release[slot]) % SLOTS_PER_FRAME;
            state.valid  = last_release[slot] >= 0 && gap == setting;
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
        if (selbd !== expected.selbd)
            fail($sformatf("%s: selbd %b, expected %b", where, selbd, expected.selbd));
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

    // Note the clock edges and every change of selection and reset
    always @(posedge clk) last_rise = $realtime;
    always @(negedge rst_n) last_reset = $realtime;
    always @(selb or selbd) selection_change = $realtime;

    for (genvar k = 0; k < ROWS; k++) begin : release_edges
        always @(negedge rst[k]) begin
            rst_fall_time[k] = $realtime;
            rst_fell[k] = 1'b1;
        end
    end

    // Check the outputs in the middle of every clock
    always @(negedge clk) begin
        if (checking) begin
            if (started)
                compare(table_state(), place(count));
            else
                compare(reset_state(), "reset state");
        end
    end

    // Stop at the start of the clock after the first failure
    // A sequence off the timing table can put the column model in a state that its block runs did not
    // cover, where it stops with $fatal at the next read. The failures of the failing clock are all listed.
    always @(posedge clk) begin
        if (checking && failures > 0) begin
            $display("sequencer_check: stopped at the clock after the first failure");
            if (failures > REPORT_LIMIT)
                $display("sequencer_check: %0d more failures not listed", failures - REPORT_LIMIT);
            $display("failures = %0d", failures);
            $finish;
        end
    end

    // Check that selection changes only where a slot starts or RST_N falls
    always @(negedge clk) begin
        if (checking && selection_change > $realtime - CLOCK_PERIOD && selection_change != last_reset
                && !(started && selection_change == last_rise && count % CLOCKS_PER_SLOT == 0))
            fail($sformatf("%s: selb or selbd changed off a slot edge", place(count)));
    end

    // Check that every reset is released at the start of clock 12 with its row deselected
    // This judges each RST falling edge on its own, apart from the table.
    always @(negedge clk) begin
        for (int k = 0; k < ROWS; k++) begin
            if (rst_fell[k]) begin
                rst_fell[k] = 1'b0;
                releases++;
                if (!started)
                    fail($sformatf("rst[%0d] fell before START", k));
                else if (rst_fall_time[k] != last_rise || count % CLOCKS_PER_SLOT != RELEASE_CLOCK)
                    fail($sformatf("%s: rst[%0d] fell off the start of clock 12", place(count), k));
                else if (selb[k] !== 1'b1)
                    fail($sformatf("%s: rst[%0d] fell with its row selected", place(count), k));
            end
        end
    end

    // Check the column's switches on every change
    // The check waits for #0 so that outputs updated on the same edge are all settled.
    always @(sample or xfer or selb or selbd) begin
        logic [15:0] selected;
        #0;
        selected = ~selb;
        if (checking && sample === 1'b0 && xfer === 1'b0)
            fail($sformatf("%s: SAMPLE and XFER both open", place(count)));
        if (checking && $countones(selected) > 1)
            fail($sformatf("%s: selb %b selects more than one row", place(count), selb));
        if (checking && selbd !== (selected != '0))
            fail($sformatf("%s: selbd %b with selb %b", place(count), selbd, selb));
    end

    // Judge VALID by the integration time of each read
    // The time runs from the row's last RST falling edge to SAMPLE falling, and must be
    // E * 20 - 4 clocks exactly when VALID is high. A row in reset, or not released since START, counts -1.
    always @(negedge sample) begin
        int selected, clocks;
        logic integrated;
        #0.1;
        selected = -1;
        for (int k = 0; k < ROWS; k++)
            if (selb[k] === 1'b0)
                selected = k;
        if (checking && started) begin
            if (selected < 0) begin
                fail($sformatf("%s: SAMPLE fell with no row selected", place(count)));
            end else begin
                clocks = -1;
                if (rst[selected] === 1'b0 && rst_fall_time[selected] >= 0.0)
                    clocks = $rtoi((last_rise - rst_fall_time[selected]) / CLOCK_PERIOD + 0.5);
                integrated = clocks == setting * CLOCKS_PER_SLOT - 4;
                if (valid !== integrated)
                    fail($sformatf("%s: row %0d has valid %b after %0d clocks at E = %0d", place(count),
                                   selected, valid, clocks, setting));
                if (integrated) begin
                    exposures++;
                    if (setting == WHOLE_FRAME)
                        full_exposures++;
                end
            end
        end
    end

    // Count select and strobe activity
    always @(selb) selb_edges++;
    always @(strobe) strobe_edges++;

    // Take each read once the model has made it
    always @(negedge strobe) begin
        #1;
        if (started) begin
            int frame, slot;
            frame = count / CLOCKS_PER_FRAME;
            slot  = count % CLOCKS_PER_FRAME / CLOCKS_PER_SLOT;
            if (slot >= ROWS)
                fail($sformatf("strobe fell in idle slot %0d of frame %0d", slot, frame));
            else begin
                if (frame < FRAMES_KEPT && valid === 1'b1)
                    valid_reads[frame]++;
                if (recording && frame < 2) begin
                    frame_reads[frame][slot] = iout;
                    taken[frame]++;
                end
            end
        end
    end

    // Wait for a clock count since START
    task automatic wait_clocks(input int clocks);
        while (!(started === 1'b1 && count >= clocks))
            @(negedge clk);
    endtask

    // Assert RST_N between clock edges, then start with an EXPOSE code
    task automatic restart(input logic [4:0] code);
        @(negedge clk);
        #2 rst_n = 1'b0;
        expose = code;
        repeat (2) @(negedge clk);
        #2 rst_n = 1'b1;
        @(negedge clk);
        for (int f = 0; f < FRAMES_KEPT; f++)
            valid_reads[f] = 0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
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
        releases = 0;
        exposures = 0;
        full_exposures = 0;
        last_rise = 0.0;
        last_reset = -1.0;
        selection_change = -1.0e9;
        for (int k = 0; k < ROWS; k++) begin
            rst_fall_time[k] = -1.0;
            rst_fell[k] = 1'b0;
        end
        for (int f = 0; f < FRAMES_KEPT; f++)
            valid_reads[f] = 0;
        rst_n = 1'b0;
        start = 1'b0;
        expose = 5'd25;

        // Pick one EXPOSE code a frame for the changing run, and the valid reads each frame must give
        // A frame after a change is valid only for the rows whose last release came E slots back.
        change_codes = '{10, 20, 10, 2, 24, 1, 0, 31, 5, 5};
        change_valid = '{6, 0, 6, 14, 0, 15, 15, 16, 11};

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

        // Start frame 0 at E = 25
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
        $display("sequencer_check: frames 0 and 1 at E = 25 checked at every clock");
        if (reads != 2 * ROWS)
            fail($sformatf("the model made %0d reads in frames 0 and 1, expected %0d", reads, 2 * ROWS));
        if (taken[0] != ROWS || taken[1] != ROWS)
            fail($sformatf("frames 0 and 1 gave %0d and %0d reads, expected %0d each", taken[0], taken[1], ROWS));
        if (valid_reads[0] != 0 || valid_reads[1] != ROWS)
            fail($sformatf("frames 0 and 1 gave %0d and %0d valid reads, expected 0 and %0d",
                           valid_reads[0], valid_reads[1], ROWS));
        for (int r = 0; r < ROWS; r++)
            $display("sequencer_check: frame 1 row %2d at %5.1f pA reads %.6e A", row_of_rank[r],
                     r * LIGHT_STEP * 1e12, frame_reads[1][row_of_rank[r]]);
        for (int r = 1; r < ROWS; r++)
            if (!(frame_reads[1][row_of_rank[r]] > frame_reads[1][row_of_rank[r - 1]]))
                fail($sformatf("frame 1 read of row %0d at %.1f pA is not above row %0d at %.1f pA",
                               row_of_rank[r], r * LIGHT_STEP * 1e12, row_of_rank[r - 1],
                               (r - 1) * LIGHT_STEP * 1e12));

        // Start at every EXPOSE code and run two frames
        // Frame 0 is valid for the rows at or past E, which had their shutter after START.
        for (int code = 0; code < CODES; code++) begin
            int exposure, expected;
            restart(code);
            wait_clocks(2 * CLOCKS_PER_FRAME);
            exposure = effective(code);
            expected = exposure < ROWS ? ROWS - exposure : 0;
            if (valid_reads[0] != expected || valid_reads[1] != ROWS)
                fail($sformatf("EXPOSE %0d gave %0d and %0d valid reads in frames 0 and 1, expected %0d and %0d",
                               code, valid_reads[0], valid_reads[1], expected, ROWS));
        end
        $display("sequencer_check: EXPOSE 0 to %0d checked over frames 0 and 1", CODES - 1);

        // Change EXPOSE in mid-frame, and hold each frame's code only for the half clock around its start
        restart(change_codes[0]);
        for (int f = 0; f < CHANGE_FRAMES; f++) begin
            wait_clocks(f * CLOCKS_PER_FRAME + 3 * CLOCKS_PER_SLOT);
            expose = STRAY_CODE_A;
            if (f == 2) begin
                wait_clocks(SHUTTER_START);
                if (rst[SHUTTER_START_ROW] !== 1'b1)
                    fail($sformatf("%s: no shutter on row %0d for START", place(count), SHUTTER_START_ROW));
                start = 1'b1;
                repeat (SHUTTER_START_CLOCKS) @(negedge clk);
                start = 1'b0;
                $display("sequencer_check: START sent in the shutter of row %0d at %s", SHUTTER_START_ROW,
                         place(SHUTTER_START));
            end
            if (f == CHANGE_FRAMES - 1)
                break;
            wait_clocks((f + 1) * CLOCKS_PER_FRAME - 1);
            expose = change_codes[f + 1];
            wait_clocks((f + 1) * CLOCKS_PER_FRAME);
            expose = STRAY_CODE_B;
        end
        wait_clocks(SHUTTER_RESET);
        for (int f = 0; f < CHANGE_FRAMES - 1; f++)
            if (valid_reads[f] != change_valid[f])
                fail($sformatf("frame %0d at EXPOSE %0d gave %0d valid reads, expected %0d", f, change_codes[f],
                               valid_reads[f], change_valid[f]));
        $display("sequencer_check: EXPOSE changed in %0d frames", CHANGE_FRAMES - 1);

        // Assert RST_N between clock edges in a shutter
        if (rst[SHUTTER_RESET_ROW] !== 1'b1 || selb[SHUTTER_RESET_ROW] !== 1'b1)
            fail($sformatf("%s: no shutter on row %0d for RST_N", place(count), SHUTTER_RESET_ROW));
        #2.3 rst_n = 1'b0;
        #0.1 compare(reset_state(), $sformatf("1 ns after RST_N fell in %s", place(SHUTTER_RESET)));
        $display("sequencer_check: RST_N asserted in the shutter of row %0d at %s", SHUTTER_RESET_ROW,
                 place(SHUTTER_RESET));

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
        expose = 5'd25;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_clocks(RESTART_CLOCKS);
        $display("sequencer_check: restart checked to %s", place(RESTART_CLOCKS));

        // Check that the run was not empty
        checking = 1'b0;
        if (checks < (2 * CODES + CHANGE_FRAMES) * CLOCKS_PER_FRAME)
            fail($sformatf("only %0d clocks were checked", checks));
        if (full_exposures < 3 * ROWS || exposures < CODES * ROWS)
            fail($sformatf("only %0d valid reads were timed, %0d of them at E = 25", exposures, full_exposures));
        if (releases < (2 * CODES + CHANGE_FRAMES) * ROWS)
            fail($sformatf("only %0d resets were released", releases));
        $display("sequencer_check: %0d clocks checked, %0d releases and %0d valid integration times judged",
                 checks, releases, exposures);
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
