// Column model reads

`timescale 10ns/1ps

module model_reads;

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

    real lights [$];
    real level;
    string path;
    int fd;
    int groups;
    int setting;
    int strobes;

    sequencer core (.*);

    column_model model (.*);

    initial clk = 1'b0;
    always #5 clk = ~clk;

    // print each valid read of frame 1 after the model has taken it, with the resets it holds
    // Below the whole frame the rows at or past the setting read validly in frame 0 too, and only
    // frame 1 is printed.
    always @(negedge strobe) begin
        #1;
        if (valid && rst_n && strobes >= 16) begin
            $display("read %0d %0d %.6e %.9e", groups, row, lights[16 * groups + row], iout);
            $display("resets %0d %0d %0d", groups, row, model.ktc_resets);
        end
        strobes++;
    end

    initial begin
        // read the photocurrents, one a line, sixteen rows a group
        if (!$value$plusargs("lights=%s", path))
            $fatal(1, "model_reads: no +lights file");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_reads: cannot open %s", path);
        while ($fscanf(fd, "%f\n", level) == 1)
            lights.push_back(level);
        if (!$feof(fd) || lights.size() == 0)
            $fatal(1, "model_reads: unreadable photocurrent in %s after %0d", path, lights.size());
        $fclose(fd);
        while (lights.size() % 16 != 0)
            lights.push_back(0.0);

        // exposure setting, the whole frame unless +expose gives one
        if (!$value$plusargs("expose=%d", setting))
            setting = 25;
        if (setting < 0 || setting > 31)
            $fatal(1, "model_reads: EXPOSE %0d does not fit five bits", setting);

        // run each group from the reset state: frame 0 integrates, frame 1 is read
        rst_n = 1'b0;
        start = 1'b0;
        expose = 5'(setting);
        for (groups = 0; groups < lights.size() / 16; groups++) begin
            rst_n = 1'b0;
            repeat (3) @(posedge clk);
            for (int k = 0; k < 16; k++)
                model.set_light(k, lights[16 * groups + k]);
            #2 rst_n = 1'b1;
            strobes = 0;
            @(posedge clk);
            #2 start = 1'b1;
            @(posedge clk);
            #2 start = 1'b0;
            repeat (2 * 26 * 20) @(posedge clk);
        end
        $display("done %0d reads", reads);
        $finish;
    end

endmodule
