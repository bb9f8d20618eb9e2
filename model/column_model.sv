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
    localparam int  PAIR_ORDER = 11;
    localparam int  PAIR_COL_ORDER = 4;
    localparam int  MEMORY_ORDER = 7;
    localparam int  MEMORY_COL_ORDER = 4;
    localparam int  OUTPUT_ORDER = 5;
    localparam int  SELECT_ORDER = 4;
    localparam int  V_COL = 0;
    localparam int  I_OUT = 1;

    // margins beyond the fitted windows, and the sense node's largest move in one step below 0 V
    localparam real MARGIN_V = 0.02;
    localparam real MARGIN_SHARE = 0.02;
    localparam real STEP_V = 5e-3;
    localparam int  MAX_STEPS = 100000;

    // parameters, read from the file named by +model_params
    real temp_c;
    real vrst;
    real vref;
    real c0, c1, vq;
    real dv_reset;
    real select_v0;
    real select_step [0:SELECT_ORDER];
    real select_window [0:1];
    real i_leak;
    real clamp_is, clamp_slope, clamp_rs, clamp_light;
    real reset_r;
    real vc0, vg0;
    real pair [0:PAIR_ORDER][0:PAIR_COL_ORDER];
    real memory [0:MEMORY_ORDER][0:MEMORY_COL_ORDER];
    real pair_window [0:3];
    real memory_window [0:3];
    real output_window [0:1];
    real held_offset, held_gain;
    real sample_tau;
    real out_i0, out_i_scale;
    real out_fit [0:1][0:OUTPUT_ORDER];
    real pedestal;
    real sampled_e, live_e, dark_shot_e;
    logic noise_on;
    logic ktc_on;
    int   seed;

    // lowest sense node that the floor run reached
    real v_floor;

    // state of each pixel
    // vsense holds the sense node as it stands deselected; a selected row shows it moved by its select step.
    real  light [0:15];
    real  vsense [0:15];
    real  t_last [0:15];
    int   releases [0:15];
    logic in_reset [0:15];
    logic selected [0:15];

    // state of the column
    int  active;
    real vc_sample;
    real i_sampled;
    real vsense_sample;
    real vsense_read;
    real i_transfer;
    real vc_transfer;
    int  sample_release;
    int  ktc_resets;

    // a fitted input, clipped to the window that the block runs covered
    // Beyond the window and its margin the model has no data, so the run stops there.
    function automatic real bounded(input string what, input real value, input real low, input real high,
                                    input real margin);
        if (!(value >= low - margin && value <= high + margin))
            $fatal(1, "column_model: %s at %g lies outside the fitted %g to %g (row %0d, %0.3f us)",
                   what, value, low, high, active, $realtime * 1e-2);
        if (value < low)
            return low;
        if (value > high)
            return high;
        return value;
    endfunction

    // photodiode dark current, 1 fA at 25 C doubling every 8 C, and the pixel's own leakage
    function automatic real i_dark();
        return 1e-15 * 2.0 ** ((temp_c - 25.0) / 8.0) + i_leak;
    endfunction

    // sense-node charge against voltage for C(v) = c0 + c1 (v - vq)
    function automatic real capacitance(input real v);
        return c0 + c1 * (v - vq);
    endfunction

    function automatic real charge(input real v);
        return c0 * (v - vq) + 0.5 * c1 * (v - vq) ** 2;
    endfunction

    function automatic real voltage(input real q);
        real discriminant;
        if (c1 == 0.0)
            return vq + q / c0;
        discriminant = c0 * c0 + 2.0 * c1 * q;
        if (!(discriminant > 0.0))
            $fatal(1, "column_model: a sense-node charge of %g C lies beyond the capacitance law", q);
        return vq + (-c0 + $sqrt(discriminant)) / c1;
    endfunction

    // step of the sense node as its row is selected, against the deselected node
    // Below the lowest level of the block run the step is held at its last value, since there the
    // node sits at or near its floor, which the floor law sets.
    function automatic real select_level(input real v);
        if (v < select_window[0])
            return select_window[0];
        return bounded("sense node at its select", v, select_window[0], select_window[1], MARGIN_V);
    endfunction

    function automatic real dv_select(input real v);
        real x, total;
        x = select_level(v) - select_v0;
        total = 0.0;
        for (int n = SELECT_ORDER; n >= 0; n--)
            total = total * x + select_step[n];
        return total;
    endfunction

    function automatic real dv_select_slope(input real v);
        real x, total;
        if (v < select_window[0] || v > select_window[1])
            return 0.0;
        x = v - select_v0;
        total = 0.0;
        for (int n = SELECT_ORDER; n >= 1; n--)
            total = total * x + n * select_step[n];
        return total;
    endfunction

    // sense node that the column sees, and its rate
    function automatic real shown(input int k, input real v);
        return selected[k] ? v + dv_select(v) : v;
    endfunction

    function automatic real shown_rate(input int k, input real v);
        return selected[k] ? slew(k, v) * (1.0 + dv_select_slope(v)) : slew(k, v);
    endfunction

    // a row in reset shows VRST less the light's drop across the reset switch
    function automatic real column_sees(input int k);
        if (in_reset[k])
            return vrst - (light[k] + i_dark()) * reset_r;
        return shown(k, vsense[k]);
    endfunction

    // floor: forward current of the reset device below 0 V, a diode behind a series resistance
    function automatic real clamp(input real v);
        real forward, error;
        if (v >= 0.0)
            return 0.0;
        forward = -v / clamp_slope;
        for (int n = 0; n < 100; n++) begin
            error = clamp_slope * forward + clamp_rs * clamp_is * ($exp(forward) - 1.0) + v;
            if (error < 1e-12 && error > -1e-12)
                return clamp_is * ($exp(forward) - 1.0);
            forward -= error / (clamp_slope + clamp_rs * clamp_is * $exp(forward));
        end
        $fatal(1, "column_model: the floor law did not converge for a sense node at %g V", v);
        return 0.0;
    endfunction

    // conductance of the floor, its current against the drop below 0 V
    function automatic real clamp_conductance(input real v);
        if (v >= 0.0)
            return 0.0;
        return 1.0 / (clamp_slope / (clamp_is + clamp(v)) + clamp_rs);
    endfunction

    // rate of a pixel's sense node, falling with its light and dark current and held up by the floor
    function automatic real slew(input int k, input real v);
        return (clamp(shown(k, v)) - light[k] - i_dark()) / capacitance(v);
    endfunction

    // current that the pair, load, reference and J source into COL
    function automatic real i_source(input real v, input real vc);
        real total;
        v = bounded("sense node", v, pair_window[0], pair_window[1], MARGIN_V);
        vc = bounded("COL at the pair", vc, pair_window[2], pair_window[3], MARGIN_V);
        total = 0.0;
        for (int i = 0; i <= PAIR_ORDER; i++)
            for (int j = 0; j <= PAIR_COL_ORDER; j++)
                total += pair[i][j] * (v - vref) ** i * (vc - vc0) ** j;
        return total;
    endfunction

    // current that the memory sinks from COL with gate vg and drain side vc
    function automatic real i_memory(input real vg, input real vc);
        real total;
        vg = bounded("memory gate", vg, memory_window[0], memory_window[1], MARGIN_V);
        vc = bounded("COL at the memory", vc, memory_window[2], memory_window[3], MARGIN_V);
        total = 0.0;
        for (int i = 0; i <= MEMORY_ORDER; i++)
            for (int j = 0; j <= MEMORY_COL_ORDER; j++)
                total += memory[i][j] * (vg - vg0) ** i * (vc - vc0) ** j;
        return total;
    endfunction

    // output mirror: COL voltage and IOUT against the current in its diode, pedestal included
    function automatic real mirror(input int curve, input real i);
        real diode, x, total;
        diode = bounded("output mirror current", i + pedestal, output_window[0], output_window[1],
                        MARGIN_SHARE * (output_window[1] - output_window[0]));
        x = (diode - out_i0) / out_i_scale;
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
        return electrons * Q / capacitance(v);
    endfunction

    // integrate a pixel's light and dark current up to now
    task automatic advance(input int k);
        real t, span, current, room, rate, decay, reach, distance, step;
        int steps;
        t = $realtime * 10e-9;
        span = t - t_last[k];
        t_last[k] = t;
        if (in_reset[k]) begin
            vsense[k] = vrst;
            return;
        end
        current = light[k] + i_dark();
        vsense[k] = voltage(charge(vsense[k]) - gaussian(dark_shot_e * Q * $sqrt(span / 50e-6)));

        // integrate in closed form until the node shows 0 V
        if (shown(k, vsense[k]) > 0.0) begin
            room = charge(vsense[k]) - charge(selected[k] ? -dv_select(0.0) : 0.0);
            if (current * span <= room) begin
                vsense[k] = voltage(charge(vsense[k]) - current * span);
                span = 0.0;
            end else begin
                span -= room / current;
                vsense[k] = selected[k] ? -dv_select(0.0) : 0.0;
            end
        end

        // step below 0 V, where the floor joins
        // Each step solves the rate linearised about the node (exponential Euler), so it never
        // overshoots the floor by more than the curvature over STEP_V, and a settled node takes one step.
        steps = 0;
        while (span > 0.0) begin
            rate = slew(k, vsense[k]);
            decay = clamp_conductance(shown(k, vsense[k])) / capacitance(vsense[k]);
            if (decay > 0.0) begin
                reach = rate / decay;
                distance = reach < 0.0 ? -reach : reach;
                step = distance < STEP_V ? span : -$ln(1.0 - STEP_V / distance) / decay;
                if (step > span)
                    step = span;
                vsense[k] += reach * (1.0 - $exp(-decay * step));
            end else begin
                step = (rate == 0.0) ? span : STEP_V / (rate < 0.0 ? -rate : rate);
                if (step > span)
                    step = span;
                vsense[k] += rate * step;
            end
            span -= step;
            steps++;
            if (steps > MAX_STEPS)
                $fatal(1, "column_model: the sense node of row %0d did not settle at %g A (%g V)", k, light[k],
                       vsense[k]);
        end
        if (!(shown(k, vsense[k]) >= v_floor - MARGIN_V))
            $fatal(1, "column_model: row %0d's sense node at %g V lies below the floor run's %g V at %g A (light %g A)",
                   k, shown(k, vsense[k]), v_floor, clamp_light, light[k]);
    endtask

    task automatic set_light(input int k, input real amps);
        if (!(amps >= 0.0))
            $fatal(1, "column_model: row %0d given a light of %g A", k, amps);
        advance(k);
        light[k] = amps;
    endtask

    // check the index of an array parameter
    function automatic void index(input string name, input int i, input int j, input int i_last, input int j_last);
        if (i < 0 || i > i_last || j < 0 || j > j_last)
            $fatal(1, "column_model: %s %0d %0d lies outside the model's %0d by %0d terms", name, i, j,
                   i_last + 1, j_last + 1);
    endfunction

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
            else if (name == "select_v0") select_v0 = value;
            else if (name == "select_step") begin
                index(name, i, j, SELECT_ORDER, 0);
                select_step[i] = value;
            end else if (name == "select_window") begin
                index(name, i, j, 1, 0);
                select_window[i] = value;
            end
            else if (name == "i_leak") i_leak = value;
            else if (name == "clamp_is") clamp_is = value;
            else if (name == "clamp_slope") clamp_slope = value;
            else if (name == "clamp_rs") clamp_rs = value;
            else if (name == "clamp_light") clamp_light = value;
            else if (name == "reset_r") reset_r = value;
            else if (name == "vc0") vc0 = value;
            else if (name == "vg0") vg0 = value;
            else if (name == "pair") begin
                index(name, i, j, PAIR_ORDER, PAIR_COL_ORDER);
                pair[i][j] = value;
            end else if (name == "memory") begin
                index(name, i, j, MEMORY_ORDER, MEMORY_COL_ORDER);
                memory[i][j] = value;
            end else if (name == "pair_window") begin
                index(name, i, j, 3, 0);
                pair_window[i] = value;
            end else if (name == "memory_window") begin
                index(name, i, j, 3, 0);
                memory_window[i] = value;
            end else if (name == "output_window") begin
                index(name, i, j, 1, 0);
                output_window[i] = value;
            end else if (name == "held_offset") held_offset = value;
            else if (name == "held_gain") held_gain = value;
            else if (name == "sample_tau") sample_tau = value;
            else if (name == "out_i0") out_i0 = value;
            else if (name == "out_i_scale") out_i_scale = value;
            else if (name == "out_v") begin
                index(name, i, j, OUTPUT_ORDER, 0);
                out_fit[V_COL][i] = value;
            end else if (name == "out_i") begin
                index(name, i, j, OUTPUT_ORDER, 0);
                out_fit[I_OUT][i] = value;
            end else if (name == "pedestal") pedestal = value;
            else if (name == "sampled_e") sampled_e = value;
            else if (name == "live_e") live_e = value;
            else if (name == "dark_shot_e") dark_shot_e = value;
            else $fatal(1, "column_model: unknown parameter %s", name);
        end
        if (count == 0)
            $fatal(1, "column_model: no parameters in %s", path);
        $fclose(fd);
        if (!(c0 > 0.0) || out_i_scale == 0.0)
            $fatal(1, "column_model: %s lacks the sense-node capacitance or the output fit", path);
        if (!(clamp_is > 0.0 && clamp_slope > 0.0 && clamp_rs >= 0.0 && clamp_light > 0.0 && reset_r >= 0.0))
            $fatal(1, "column_model: %s lacks the floor law or the reset switch", path);
        if (!(pair_window[1] > pair_window[0] && pair_window[3] > pair_window[2]
              && memory_window[1] > memory_window[0] && memory_window[3] > memory_window[2]
              && output_window[1] > output_window[0] && select_window[1] > select_window[0]))
            $fatal(1, "column_model: %s lacks the fitted windows", path);
        if (!(sample_tau >= 0.0))
            $fatal(1, "column_model: %s lacks the sampling lag", path);
        v_floor = -(clamp_slope * $ln(1.0 + clamp_light / clamp_is) + clamp_rs * clamp_light);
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
        for (int i = 0; i < 4; i++) begin
            pair_window[i] = 0.0;
            memory_window[i] = 0.0;
        end
        output_window[0] = 0.0;
        output_window[1] = 0.0;
        select_window[0] = 0.0;
        select_window[1] = 0.0;
        for (int i = 0; i <= SELECT_ORDER; i++)
            select_step[i] = 0.0;
        c0 = 0.0;
        c1 = 0.0;
        clamp_is = 0.0;
        clamp_slope = 0.0;
        clamp_rs = -1.0;
        clamp_light = 0.0;
        reset_r = -1.0;
        held_offset = 0.0;
        held_gain = 0.0;
        sample_tau = -1.0;
        sampled_e = 0.0;
        live_e = 0.0;
        dark_shot_e = 0.0;
        active = -1;
        read_parameters();
        noise_on = $test$plusargs("noise");
        ktc_on = $test$plusargs("ktc");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        for (int k = 0; k < 16; k++) begin
            light[k] = 0.0;
            vsense[k] = vrst;
            t_last[k] = 0.0;
            releases[k] = 0;
            in_reset[k] = 1'b1;
            selected[k] = 1'b0;
        end
        sample_release = -1;
        ktc_resets = 0;
        iout = 0.0;
        reads = 0;
    end

    // pixel events: reset, its release with feedthrough and kTC, select and deselect
    // Every release starts a new kTC sample, which the count of releases names.
    for (genvar k = 0; k < 16; k++) begin : pixel
        always @(posedge rst[k]) begin
            advance(k);
            in_reset[k] = 1'b1;
            vsense[k] = vrst;
        end

        always @(negedge rst[k]) begin
            advance(k);
            in_reset[k] = 1'b0;
            vsense[k] = vrst + dv_reset;
            releases[k]++;
            if (ktc_on)
                vsense[k] += gaussian($sqrt(K_BOLTZMANN * (temp_c + 273.15) / capacitance(vsense[k])));
        end

        always @(negedge selb[k]) begin
            advance(k);
            selected[k] = 1'b1;
            active = k;
        end

        always @(posedge selb[k]) begin
            advance(k);
            selected[k] = 1'b0;
            if (active == k)
                active = -1;
        end
    end

    // memory diode: the COL voltage at which the memory sinks what the column sources
    function automatic real diode_error(input real v, input real vc);
        return i_source(v, vc) - i_memory(vc, vc);
    endfunction

    // solve it inside the windows, by Newton steps kept within a shrinking bracket
    function automatic real diode(input real v);
        real low, high, vc, error, slope, next;
        low = pair_window[2];
        if (memory_window[0] > low) low = memory_window[0];
        if (memory_window[2] > low) low = memory_window[2];
        high = pair_window[3];
        if (memory_window[1] < high) high = memory_window[1];
        if (memory_window[3] < high) high = memory_window[3];
        if (!(diode_error(v, low) > 0.0 && diode_error(v, high) < 0.0))
            $fatal(1, "column_model: no memory-diode voltage between %g and %g V for a sense node at %g V (row %0d)",
                   low, high, v, active);
        vc = 0.5 * (low + high);
        for (int n = 0; n < 200; n++) begin
            error = diode_error(v, vc);
            if ((error < 1e-13 && error > -1e-13) || high - low < 1e-9)
                return vc;
            if (error > 0.0)
                low = vc;
            else
                high = vc;
            slope = (diode_error(v, vc + 1e-6) - error) / 1e-6;
            next = slope < 0.0 ? vc - error / slope : 0.5 * (low + high);
            vc = (next > low && next < high) ? next : 0.5 * (low + high);
        end
        $fatal(1, "column_model: the memory-diode solve did not converge for a sense node at %g V (row %0d)",
               v, active);
        return vc;
    endfunction

    // signal sample, held when SAMPLE opens
    // The memory tracks the column through the sampling time constant, so the held signal is the sense
    // node that long before the edge, which costs gain at short exposures.
    always @(negedge sample) begin
        if (active >= 0) begin
            advance(active);
            vsense_sample = column_sees(active);
            sample_release = -1;
            if (!in_reset[active]) begin
                vsense_sample -= sample_tau * shown_rate(active, vsense[active]);
                sample_release = releases[active];
            end
            vsense_sample += gaussian(electrons_to_volts(sampled_e, vsense_sample));
            vc_sample = diode(vsense_sample);
            i_sampled = i_memory(vc_sample, vc_sample);
        end
    end

    // reset read at the fall of STROBE: the held current leaves COL, the rest flows into the output mirror
    always @(negedge strobe) begin
        real previous;
        int read_release;
        if (active >= 0) begin
            advance(active);
            vsense_read = column_sees(active);
            vsense_read += gaussian(electrons_to_volts(live_e, vsense_read));
            i_transfer = 0.0;
            vc_transfer = mirror(V_COL, 0.0);
            previous = 1.0;
            for (int n = 0; n < 50 && (i_transfer - previous > 1e-13 || previous - i_transfer > 1e-13); n++) begin
                previous = i_transfer;
                i_transfer = i_source(vsense_read, vc_transfer)
                           - (i_memory(vc_sample, vc_transfer) + held_offset + held_gain * i_sampled);
                vc_transfer = mirror(V_COL, i_transfer);
            end
            if (i_transfer - previous > 1e-13 || previous - i_transfer > 1e-13)
                $fatal(1, "column_model: the transferred current of row %0d did not settle (%g A)", active, i_transfer);
            iout = mirror(I_OUT, i_transfer);

            // independent resets that the two samples hold: none when both hold the same release
            read_release = in_reset[active] ? -1 : releases[active];
            ktc_resets = (sample_release >= 0) + (read_release >= 0);
            if (sample_release >= 0 && sample_release == read_release)
                ktc_resets = 0;
            reads++;
        end
    end

endmodule
