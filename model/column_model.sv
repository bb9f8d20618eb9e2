// navpix column model

`timescale 10ns/1ps

module column_model (
    input  logic [15:0] selb,
    input  logic [15:0] rst,
    input  logic        sample,
    input  logic        xfer,
    input  logic        strobe,
    output real         iout,
    output int          reads
);

    localparam real Q = 1.602176634e-19;
    localparam real K_BOLTZMANN = 1.380649e-23;
    localparam int  PAIR_ORDER = 7;
    localparam int  PAIR_COL_ORDER = 2;
    localparam int  MEMORY_ORDER = 5;
    localparam int  MEMORY_COL_ORDER = 4;
    localparam int  OUTPUT_ORDER = 3;
    localparam int  V_COL = 0;
    localparam int  I_OUT = 1;

    // parameters, read from the file named by +model_params
    real temp_c;
    real vrst;
    real vref;
    real c0, c1, vq;
    real dv_reset, dv_select;
    real i_leak;
    real vc0, vg0;
    real pair [0:PAIR_ORDER][0:PAIR_COL_ORDER];
    real memory [0:MEMORY_ORDER][0:MEMORY_COL_ORDER];
    real held_offset, held_gain;
    real out_i0, out_i_scale;
    real out_fit [0:1][0:OUTPUT_ORDER];
    real pedestal;
    real sampled_e, live_e, dark_shot_e;
    logic noise_on;
    logic ktc_on;
    int   seed;

    // state of each pixel
    real light [0:15];
    real vsense [0:15];
    real t_last [0:15];

    // state of the column
    int  active;
    real vc_sample;
    real i_sampled;
    real vsense_sample;
    real vsense_read;
    real i_transfer;
    real vc_transfer;

    // photodiode dark current, 1 fA at 25 C doubling every 8 C, and the pixel's own leakage
    function automatic real i_dark();
        return 1e-15 * 2.0 ** ((temp_c - 25.0) / 8.0) + i_leak;
    endfunction

    // sense-node charge against voltage for C(v) = c0 + c1 (v - vq)
    function automatic real charge(input real v);
        return c0 * (v - vq) + 0.5 * c1 * (v - vq) ** 2;
    endfunction

    function automatic real voltage(input real q);
        if (c1 == 0.0)
            return vq + q / c0;
        return vq + (-c0 + $sqrt(c0 * c0 + 2.0 * c1 * q)) / c1;
    endfunction

    // current that the pair, load, reference and J source into COL
    function automatic real i_source(input real v, input real vc);
        real total;
        total = 0.0;
        for (int i = 0; i <= PAIR_ORDER; i++)
            for (int j = 0; j <= PAIR_COL_ORDER; j++)
                total += pair[i][j] * (v - vref) ** i * (vc - vc0) ** j;
        return total;
    endfunction

    // current that the memory sinks from COL with gate vg and drain side vc
    function automatic real i_memory(input real vg, input real vc);
        real total;
        total = 0.0;
        for (int i = 0; i <= MEMORY_ORDER; i++)
            for (int j = 0; j <= MEMORY_COL_ORDER; j++)
                total += memory[i][j] * (vg - vg0) ** i * (vc - vc0) ** j;
        return total;
    endfunction

    // output mirror: COL voltage and IOUT against the current in its diode, pedestal included
    function automatic real mirror(input int curve, input real i);
        real x, total;
        x = (i + pedestal - out_i0) / out_i_scale;
        total = 0.0;
        for (int n = OUTPUT_ORDER; n >= 0; n--)
            total = total * x + out_fit[curve][n];
        return total;
    endfunction

    // Gaussian sample by Box-Muller, zero unless noise is on
    function automatic real gaussian(input real sigma);
        real u1, u2;
        if (!noise_on || sigma == 0.0)
            return 0.0;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
        return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
    endfunction

    function automatic real electrons_to_volts(input real electrons, input real v);
        return electrons * Q / (c0 + c1 * (v - vq));
    endfunction

    // integrate a pixel's light and dark current up to now
    task automatic advance(input int k);
        real t, dq;
        t = $realtime * 10e-9;
        if (rst[k]) begin
            vsense[k] = vrst;
        end else begin
            dq = (light[k] + i_dark()) * (t - t_last[k]);
            dq += gaussian(dark_shot_e * Q * $sqrt((t - t_last[k]) / 50e-6));
            vsense[k] = voltage(charge(vsense[k]) - dq);
        end
        t_last[k] = t;
    endtask

    task automatic set_light(input int k, input real amps);
        advance(k);
        light[k] = amps;
    endtask

    // read the parameter file
    task automatic read_parameters();
        string path, name, line;
        int fd, i, j, count;
        real value;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "column_model: no +model_params file");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "column_model: cannot open %s", path);
        count = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            if ($sscanf(line, "%s %d %d %f", name, i, j, value) != 4)
                $fatal(1, "column_model: unreadable line in %s: %s", path, line);
            count++;
            if (name == "temp_c") temp_c = value;
            else if (name == "vrst") vrst = value;
            else if (name == "vref") vref = value;
            else if (name == "c0") c0 = value;
            else if (name == "c1") c1 = value;
            else if (name == "vq") vq = value;
            else if (name == "dv_reset") dv_reset = value;
            else if (name == "dv_select") dv_select = value;
            else if (name == "i_leak") i_leak = value;
            else if (name == "vc0") vc0 = value;
            else if (name == "vg0") vg0 = value;
            else if (name == "pair") pair[i][j] = value;
            else if (name == "memory") memory[i][j] = value;
            else if (name == "held_offset") held_offset = value;
            else if (name == "held_gain") held_gain = value;
            else if (name == "out_i0") out_i0 = value;
            else if (name == "out_i_scale") out_i_scale = value;
            else if (name == "out_v") out_fit[V_COL][i] = value;
            else if (name == "out_i") out_fit[I_OUT][i] = value;
            else if (name == "pedestal") pedestal = value;
            else if (name == "sampled_e") sampled_e = value;
            else if (name == "live_e") live_e = value;
            else if (name == "dark_shot_e") dark_shot_e = value;
            else $fatal(1, "column_model: unknown parameter %s", name);
        end
        if (count == 0)
            $fatal(1, "column_model: no parameters in %s", path);
        $fclose(fd);
        if (c0 <= 0.0 || out_i_scale == 0.0)
            $fatal(1, "column_model: %s lacks the sense-node capacitance or the output fit", path);
    endtask

    // start in the reset state
    initial begin
        for (int i = 0; i <= PAIR_ORDER; i++)
            for (int j = 0; j <= PAIR_COL_ORDER; j++)
                pair[i][j] = 0.0;
        for (int i = 0; i <= MEMORY_ORDER; i++)
            for (int j = 0; j <= MEMORY_COL_ORDER; j++)
                memory[i][j] = 0.0;
        for (int i = 0; i <= OUTPUT_ORDER; i++) begin
            out_fit[V_COL][i] = 0.0;
            out_fit[I_OUT][i] = 0.0;
        end
        c0 = 0.0;
        c1 = 0.0;
        held_offset = 0.0;
        held_gain = 0.0;
        sampled_e = 0.0;
        live_e = 0.0;
        dark_shot_e = 0.0;
        read_parameters();
        noise_on = $test$plusargs("noise");
        ktc_on = $test$plusargs("ktc");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        for (int k = 0; k < 16; k++) begin
            light[k] = 0.0;
            vsense[k] = vrst;
            t_last[k] = 0.0;
        end
        active = -1;
        iout = 0.0;
        reads = 0;
    end

    // pixel events: reset, its feedthrough and kTC, and the step of the sense node on select
    for (genvar k = 0; k < 16; k++) begin : pixel
        always @(posedge rst[k]) begin
            advance(k);
            vsense[k] = vrst;
        end

        always @(negedge rst[k]) begin
            advance(k);
            vsense[k] = vrst + dv_reset;
            if (ktc_on)
                vsense[k] += gaussian($sqrt(K_BOLTZMANN * (temp_c + 273.15) / (c0 + c1 * (vsense[k] - vq))));
        end

        always @(negedge selb[k]) begin
            advance(k);
            vsense[k] += dv_select;
            active = k;
        end

        always @(posedge selb[k]) begin
            advance(k);
            vsense[k] -= dv_select;
            if (active == k)
                active = -1;
        end
    end

    // memory diode: the COL voltage at which the memory sinks what the column sources
    function automatic real diode_error(input real v, input real vc);
        return i_source(v, vc) - i_memory(vc, vc);
    endfunction

    function automatic real diode(input real v);
        real vc, slope;
        vc = vc0;
        for (int n = 0; n < 30; n++) begin
            slope = (diode_error(v, vc + 1e-4) - diode_error(v, vc)) / 1e-4;
            vc = vc - diode_error(v, vc) / slope;
        end
        return vc;
    endfunction

    // signal sample, held when SAMPLE opens
    always @(negedge sample) begin
        if (active >= 0) begin
            advance(active);
            vsense_sample = vsense[active];
            vsense_sample += gaussian(electrons_to_volts(sampled_e, vsense_sample));
            vc_sample = diode(vsense_sample);
            i_sampled = i_memory(vc_sample, vc_sample);
        end
    end

    // reset read at the fall of STROBE: the held current leaves COL, the rest flows into the output mirror
    always @(negedge strobe) begin
        if (active >= 0) begin
            advance(active);
            vsense_read = vsense[active];
            vsense_read += gaussian(electrons_to_volts(live_e, vsense_read));
            i_transfer = 0.0;
            vc_transfer = mirror(V_COL, 0.0);
            for (int n = 0; n < 20; n++) begin
                i_transfer = i_source(vsense_read, vc_transfer)
                           - (i_memory(vc_sample, vc_transfer) + held_offset + held_gain * i_sampled);
                vc_transfer = mirror(V_COL, i_transfer);
            end
            iout = mirror(I_OUT, i_transfer);
            reads++;
        end
    end

endmodule
