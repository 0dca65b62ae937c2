// -----------------------------------------------------------------------------
// model_tb.sv   pad capacitance, PS and ND zaps of the esd_pad model
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_tb;

    localparam real STEP     = 1e-12;
    localparam real R_DRIVE  = 100.0;
    localparam real SETTLE   = 5e-9;
    localparam real WINDOW   = 5e-9;
    localparam real V_STEP   = 10e-3;
    localparam real BIAS_GAP = 0.1;
    localparam real ROW      = 0.1e-9;

    real  v_source, r_source, zap_v;
    logic zap, zap_nd;
    real  v_pad, v_rail;

    esd_pad_model #(.STEP(STEP)) pad (
        .v_source (v_source),
        .r_source (r_source),
        .zap      (zap),
        .zap_nd   (zap_nd),
        .zap_v    (zap_v),
        .v_pad    (v_pad),
        .v_rail   (v_rail)
    );

    string param_path, cap_path, zap_path, nd_path, levels_path;
    real   zap_level, zap_ns;
    int    cap_file, zap_file, nd_file, levels_file;

    real vdd, bias, i_settled, charge, cap_ff, cap_max_ff, cap_min_ff;
    real ps_peak_v, ps_peak_s, nd_peak_v, nd_peak_s, level_ps_v, level_nd_v, level_s;
    int  biases;

    // One zap from the signal path, with its peak in the mode's own polarity
    // (VDD over the pad in ND), written as rows unless file is 0. The pad is
    // back on the signal path for a step first so that the edge is seen, and
    // sample n after the edge holds the network n steps after the zap start.
    task automatic zap_once(input real level, input logic negative, input int file,
                            output real peak, output real peak_s);
        real value;
        int  samples, row_samples;

        zap = 0;
        #(STEP * 1s);
        zap_v  = level;
        zap_nd = negative;
        zap    = 1;
        if (file != 0)
            $fdisplay(file, "%.4e %.6f %.6f", 0.0, 0.0, 0.0);

        peak        = 0.0;
        peak_s      = 0.0;
        samples     = $rtoi(zap_ns * 1e-9 / STEP + 0.5);
        row_samples = $rtoi(ROW / STEP + 0.5);
        for (int n = 1; n <= samples; n++) begin
            #(STEP * 1s);
            value = negative ? -v_pad : v_pad;
            if (value > peak) begin
                peak   = value;
                peak_s = n * STEP;
            end
            if (file != 0 && n % row_samples == 0)
                $fdisplay(file, "%.4e %.6f %.6f", n * STEP, value, v_rail);
        end
        zap = 0;
    endtask

    initial begin
        v_source = 0.0;
        r_source = R_DRIVE;
        zap      = 0;
        zap_nd   = 0;
        zap_v    = 0.0;

        // plusargs and outputs
        if (!$value$plusargs("esd_pad_param=%s", param_path))
            $fatal(1, "model_tb: +esd_pad_param=PATH missing");
        if (!$value$plusargs("zap_v=%f", zap_level))
            $fatal(1, "model_tb: +zap_v=VOLTS missing");
        if (!$value$plusargs("zap_ns=%f", zap_ns))
            $fatal(1, "model_tb: +zap_ns=NS missing");
        if (!$value$plusargs("cap_out=%s", cap_path))
            $fatal(1, "model_tb: +cap_out=PATH missing");
        if (!$value$plusargs("zap_out=%s", zap_path))
            $fatal(1, "model_tb: +zap_out=PATH missing");
        if (!$value$plusargs("nd_out=%s", nd_path))
            $fatal(1, "model_tb: +nd_out=PATH missing");
        if (!(zap_level > 0.0 && zap_ns > 0.0))
            $fatal(1, "model_tb: +zap_v and +zap_ns must be above 0");

        cap_file = $fopen(cap_path, "w");
        if (cap_file == 0)
            $fatal(1, "model_tb: cannot write %s", cap_path);
        zap_file = $fopen(zap_path, "w");
        if (zap_file == 0)
            $fatal(1, "model_tb: cannot write %s", zap_path);
        nd_file = $fopen(nd_path, "w");
        if (nd_file == 0)
            $fatal(1, "model_tb: cannot write %s", nd_path);

        // Every change is made half a step off the model's own steps, so each
        // sample below sees exactly one finished step.
        #(0.5 * STEP * 1s);
        vdd = v_rail;

        // ---------------------------------------------------------------------
        // Capacitance by the signal path
        // ---------------------------------------------------------------------

        // The source current, sampled after each backward Euler step, is the
        // charge flow of that step, so the rectangle sum is exact.
        $fdisplay(cap_file, "bias_v cap_ff");
        biases = $floor(vdd / BIAS_GAP + 1e-6);
        for (int k = 0; k <= biases; k++) begin
            bias = k * BIAS_GAP;

            v_source = bias - V_STEP;
            #(SETTLE * 1s);
            i_settled = (v_source - v_pad) / R_DRIVE;

            v_source = bias + V_STEP;
            charge = 0.0;
            repeat ($rtoi(WINDOW / STEP + 0.5)) begin
                #(STEP * 1s);
                charge = charge + ((v_source - v_pad) / R_DRIVE - i_settled) * STEP;
            end

            cap_ff = charge / (2.0 * V_STEP) * 1e15;
            $fdisplay(cap_file, "%.1f %.4f", bias, cap_ff);
            if (k == 0 || cap_ff > cap_max_ff)
                cap_max_ff = cap_ff;
            if (k == 0 || cap_ff < cap_min_ff)
                cap_min_ff = cap_ff;
        end
        $fclose(cap_file);

        // ---------------------------------------------------------------------
        // PS and ND zaps
        // ---------------------------------------------------------------------

        $fdisplay(zap_file, "time_s pad_v rail_v");
        zap_once(zap_level, 0, zap_file, ps_peak_v, ps_peak_s);
        $fclose(zap_file);

        $fdisplay(nd_file, "time_s nd_v rail_v");
        zap_once(zap_level, 1, nd_file, nd_peak_v, nd_peak_s);
        $fclose(nd_file);

        // ---------------------------------------------------------------------
        // Peak against HBM level, when asked for
        // ---------------------------------------------------------------------

        if ($value$plusargs("levels_out=%s", levels_path)) begin
            levels_file = $fopen(levels_path, "w");
            if (levels_file == 0)
                $fatal(1, "model_tb: cannot write %s", levels_path);
            $fdisplay(levels_file, "level_v ps_peak_v nd_peak_v");
            for (int level = 250; level <= 2000; level += 250) begin
                zap_once(level, 0, 0, level_ps_v, level_s);
                zap_once(level, 1, 0, level_nd_v, level_s);
                $fdisplay(levels_file, "%0d %.4f %.4f", level, level_ps_v, level_nd_v);
            end
            $fclose(levels_file);
        end

        // figures
        $display("cap_max_ff = %.3f", cap_max_ff);
        $display("cap_min_ff = %.3f", cap_min_ff);
        $display("model_ps_peak_v = %.4f", ps_peak_v);
        $display("model_ps_peak_ns = %.3f", ps_peak_s * 1e9);
        $display("model_nd_peak_v = %.4f", nd_peak_v);
        $display("model_nd_peak_ns = %.3f", nd_peak_s * 1e9);
        $finish;
    end

endmodule
